# Sense inverter trips near 0.58 VDD, not the planned 0.65 VDD

Seen: a scratch column block bench, DC, schematic (not kept in the project): trip 0.58 VDD at tt, 0.576 at ss -40 C, 0.603 at sf
-40 C, 0.561 at fs 85 C, 0.59 at ff 85 C.
Cause: a static inverter's trip tops out near VDD - |Vtp|; a 2 um PMOS reached only
0.59 VDD at ss and put 4 fF on the read bitline.
Fix: kept the lower trip (PMOS 1.0/0.3, four stacked minimum NMOS): the read bitline
swings about 42% instead of 35%, which the replica tracks because its detector is
this same inverter (R6). The cost is read time, about 0.05 ns at ss (column block
bench), inside the 6 ns access row.
