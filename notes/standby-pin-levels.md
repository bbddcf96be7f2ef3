# Standby bench held CEN low while it measured

Seen: the standby bench that wrote all 16 words before measuring left every input at the
complement of its last cycle's value after the hold time, so CEN was low (WEN high, A = 15,
DIN = 0xFFFF) through the whole average: idd_ua 1.153 uA at ff (schematic).
Cause: the pattern generator had no rest state after the last cycle.
Fix: the standby stimulus ends with every pin at the idle cycle's levels (CLK low, CEN
high, WEN low, A = 0, DIN = 0), and the cells are set with .ic instead of writes.
After (`signoff sim signoff/jerram.toml standby --corner ff`, schematic): 1.216 uA (ctrl
0.236, decoder 0.151, array 0.445, columns 0.385). A scratch run with CEN high and the other
pins as before gave 1.154 uA: CEN moves under 2 nA, and the 62 nA comes from the data,
address and WEN levels, mostly in the control block. The bench keeps the higher state.
