# Sense inverter trips near 0.58 VDD, not the planned 0.65 VDD

Seen: `sense_trip` (DC, schematic): trip 0.584 VDD at tt, 0.577 at ss -40 C, 0.604 at
sf -40 C, 0.562 at fs 85 C, 0.594 at ff 85 C (`signoff sim signoff/jerram.toml
sense_trip --corner C`).
Cause: a static inverter's trip tops out near VDD - |Vtp|; a PMOS twice as wide gained
little trip and put about 4 fF more on the read bitline.
Fix: kept the lower trip (PMOS 1.0/0.3 um, four stacked minimum NMOS). The read bitline
swings about 42% of VDD instead of 35%, which the replica tracks because its detector is
this same inverter (R6). The cost is read time, inside the 6 ns access row.
Later attempts (`sense_trip` at ss, sf -40 C and fs, ff 85 C, schematic, run outside CI),
the sense PMOS only changed:

| sense PMOS | ss | sf | fs | ff |
|---|---|---|---|---|
| 1.0 / 0.30 um (kept) | 0.577 | 0.604 | 0.562 | 0.594 |
| 1.0 / 0.13 um | 0.556 | 0.606 | 0.574 | 0.644 |
| 2.0 / 0.13 um | 0.570 | 0.623 | 0.603 | 0.682 |
| 1.5 / 0.20 um | 0.579 | 0.613 | 0.586 | 0.636 |

A shorter or wider PMOS lifts the trip at the fast corners, but at ss -40 C, 1.08 V it
stays at 0.56 to 0.58 VDD, where VDD - |Vtp| bounds a static inverter; each also adds
read-bitline load or standby leakage. Three attempts: the 0.65 VDD plan is out of reach
with a static sense inverter, and the replica, which uses the same inverter as its
detector, tracks whatever the trip is. Kept as drawn.
