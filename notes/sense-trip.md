# Sense inverter trips near 0.58 VDD, not the planned 0.65 VDD

Seen: `sense_trip` (DC, schematic): trip 0.584 VDD at tt, 0.577 at ss -40 C, 0.604 at
sf -40 C, 0.562 at fs 85 C, 0.594 at ff 85 C (`signoff sim signoff/jerram.toml
sense_trip --corner C`).
Cause: a static inverter's trip tops out near VDD - |Vtp|; a PMOS twice as wide gained
little trip and put about 4 fF more on the read bitline.
Fix: kept the lower trip (PMOS 1.0/0.3 um, four stacked minimum NMOS). The read bitline
swings about 42% of VDD instead of 35%, which the replica tracks because its detector is
this same inverter (R6). The cost is read time, inside the 6 ns access row.
