# Standby: the column pin carries the array's write-access leakage

Seen: the standby bench (ff 1.32 V 85 C, extracted array, CI run of 2026-12-26) puts
0.384 uA on the column periphery's pin against the 0.15 uA the leakage budget gives 16
columns and the replica, while the array's own pin takes 0.442 uA against 0.5 uA.
Cause: in standby the precharge holds both write bitlines of every column at VDD, and in
each of the 16 cells on them one write-access device (the one on the side that stores 0)
has VDD across it with its gate low. That current flows from the column pin, through the
precharge, into the cells and out at VSS. The budget counts it with the array ("write-access
leakage into precharged bitlines ... included"); the bench's pins put it on the columns.
Measured in a scratch deck not kept in the project (one column's jerram_pre, jerram_wdrv and
jerram_sense, schematic, with and without 16 jerram_cell on its bitlines, alternate cells
holding 0 and 1, CLK-low levels: PRE_B, WE, SAE and D low; ff 1.32 V 85 C; averaged over
5 ns of a transient): precharge supply 1.9 nA alone and 15.9 nA with the cells (about
14 nA a column: 8.5 nA of write-access leakage and 5.5 nA of the read buffers' leakage
into RBL, `notes/standby-write-bitlines.md`), sense 6.4 nA, write driver 0.5 nA, the 16 cells'
own supply 26 nA.
So, counted as the budget counts, the array takes about 0.44 + 16 x 0.014 = 0.67 uA against
0.5 uA and the column periphery about 0.16 uA against 0.15 uA; the macro stays at 2.67 uA
against 3 uA. Not fixed: the write-access devices are sized for the write margin (0.30 um,
at least 2.5 times the pull-up's current), and floating the write bitlines in standby
would change the write path. Listed in signoff/pending (standby_array_share).
