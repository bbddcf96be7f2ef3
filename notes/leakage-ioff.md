# Off-state current of the sg13_lv devices (measured before sizing)

Run: `signoff sim signoff/jerram.toml ioff --corner ff` (benches/ioff.sp; ff = 1.32 V, 85 C),
Vgs = 0, |Vds| = 1.32 V, junctions of an unshared 0.34 um diffusion; schematic devices.

| device | W um | L um | I_off nA | nA per um of W |
|---|---|---|---|---|
| NMOS | 1.00 | 0.13 | 1.88 | 1.88 |
| NMOS | 0.30 | 0.13 | 0.53 | 1.76 |
| NMOS | 0.15 | 0.13 | 0.53 | 3.5 |
| NMOS | 0.15 | 0.20 | 1.57 | 10.5 |
| NMOS | 0.15 | 0.50 | 5.54 | 37 |
| PMOS | 1.00 | 0.13 | 4.26 | 4.26 |
| PMOS | 0.30 | 0.13 | 1.60 | 5.3 |
| PMOS | 0.15 | 0.13 | 0.71 | 4.7 |
| PMOS | 0.15 | 0.20 | 0.43 | 2.9 |
| PMOS | 0.15 | 0.50 | 0.12 | 0.8 |

At tt (1.2 V, 27 C, same bench) the W = 1 um devices leak 0.026 nA (N) and 0.046 nA (P).

What it means for sizing:
- Per um, N leaks about 1.9 nA/um and P about 4.3 nA/um at wide widths: roughly 4x and 3x the
  0.5 and 1.3 nA/um estimated from the kit's Liberty in the leakage budget.
- Narrow NMOS does not scale down: 0.15 um leaks as much as 0.30 um (narrow-width effect), so
  minimum-width N saves nothing; and lv NMOS leaks MORE at longer L (reverse short-channel
  behaviour of this model): keep N at L = 0.13 um.
- PMOS leaks less at longer L: 0.20 um cuts it by 40%, 0.50 um by 83%. Long-L PMOS goes
  wherever the speed allows (cell pull-ups, feedback devices, the wordline drivers'
  pull-ups are weighed against the edge-rate budget).
- The array budget (0.5 uA for 272 cells, about 2 nA a cell) is tight against these figures;
  the standby bench's per-block split is the check.
