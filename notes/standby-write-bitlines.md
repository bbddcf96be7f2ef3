# Standby: where the write bitlines should rest

In standby the precharge holds both write bitlines of every column at VDD. Each cell has
one side at 0, and on that side the write-access NMOS (0.30/0.13 um, WWL at 0 V) has the
whole supply from the bitline to the storage node across it. Its current is the device's
subthreshold channel current: 0.53 nA a cell at ff 1.32 V 85 C, the I_off of that size in
`notes/leakage-ioff.md`. The junctions add almost nothing (a line whose 16 cells all hold
1 on its side takes 0.05 nA). So a column carries 8.5 nA of write-access leakage, 0.136 uA
for the 16 columns.

The "about 14 nA a column" of `notes/standby-column-pin.md` was the precharge supply with
and without the cells, which also feeds the read bitline. Of it, 8.5 nA is write-access
leakage, and 5.5 nA is the read buffers' leakage into RBL: a cell holding 0 has its read
driver on, so the off read-access device has VDD across it (0.69 nA a cell).

## Run

A scratch deck, not kept in the project: one column's jerram_pre, jerram_wdrv and
jerram_sense with 16 jerram_cell (schematic), the drawn array's extracted wire
capacitance lumped on each line (10.8 fF WBL, 8.2 fF WBLB, 12.0 fF RBL), wordlines, WE, D
and SAE low. Alternate cells hold 0 and 1 (8 zeros on each write bitline); a second
pattern has every cell at 0. The cells start from .ic, and at 5 ns the deck moves the write
bitlines to the choice under test: PRE_B high (floating), or PRE_B high and a 0.30/0.13 um
NMOS clamp on each write bitline (low). The clamp is not in the macro; it stands for
whatever would hold the lines low. Currents are averaged from 30 to 39.6 us of a 40 us
transient, and at 40 us the precharge comes back (PRE_B through 1 kohm, 100 ps edge). Run
with `ngspice -b` on 2026-12-26 at ff (mos_ff, 1.32 V, 85 C), method gear, reltol 1e-4,
one thread; the wake-up also at ss (mos_ss, 1.08 V, 85 C). Every cell kept its word.

| write bitlines in standby | WBL, WBLB settle at | one column's supply | write-access current into the cells | against VDD |
|---|---|---|---|---|
| at VDD (precharge on, as now) | 1.32, 1.32 V | 48.8 nA | 8.5 nA | |
| floating (precharge off) | 0.11, 0.14 V | 42.0 nA | 2.6 nA | -6.9 nA a column, -0.11 uA for 16 |
| low (clamped) | 0, 0 V | 50.5 nA | 8.4 nA out of the cells | +1.6 nA a column |

With every cell at 0 the column draws 52.6 nA at VDD and 44.8 nA floating (-7.9 nA).

A floating write bitline falls until the precharge PMOS's own off current (1.2 to 1.4 nA)
balances the access devices of the cells holding 0, which see only 0.1 V, and those holding
1 see a negative gate-source voltage. Holding the lines low saves nothing: each cell still
has one side with VDD across its write-access device, now the side holding 1, and its
current comes from the cell's own pull-up.

## Cost of the next access

The write driver pulls only one write bitline low, so the other must be back at VDD before
the wordline rises, or the side to be written to 1 sits on a low line (a write from low
lines was not simulated). A read uses only RBL, which the keeper held at 1.319 V
with the precharge off at ff. From the floating level the precharge brings WBL to 0.9 VDD
in 0.30 ns at ff and draws 38 fC a column (0.61 pC, 0.80 pJ for 16 columns), so floating
pays back after about 5.5 us of standby at ff. From 0 V it takes 0.33 ns at ff and 0.73 ns
at ss 85 C (43 fC a column at ff); at ss the floating lines had fallen only to 0.94 and
0.98 V after 40 us. Today's precharge is on whenever no read or write is under way, so
floating would need a precharge control of the write bitlines apart from RBL's (one PRE_B
gates all three in jerram_pre) and a wake-up before the first write: from CEN's fall, which
need come only 0.5 ns (its setup time) before CLK rises, too short at ss, or from one idle
cycle.

Counted with the array as the leakage budget counts the write-access leakage, floating the
lines would take the array from about 0.58 to 0.48 uA; with the read buffers' leakage into
RBL counted too (about 0.09 uA), from 0.67 to 0.57 uA, still over its 0.5 uA share. These
are one-column figures scaled by 16, not a run of the macro. The sequence is unchanged.
