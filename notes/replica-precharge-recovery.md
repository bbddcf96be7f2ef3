# Replica bitline recovered three times slower than a data bitline

Seen: in the read waveform of read_access at ss -40 C (extracted array), 6 ns after CLK
rise the data RBL was back at 1.065 V while RBL_REP had reached only 0.38 V. In the
`read_back_to_back` slice at ss -40 C, RBL_REP took 3.46 ns from precharge on to 90% of
VDD, against 1.28 ns for a data RBL.
Cause: the replica's precharge was a data column's 0.3 um PMOS, but RBL_REP carries the
61 fF MIM load on top of a column's wire and cells, about four times a data RBL. A read
that starts with RBL_REP part-discharged fires DONE and SAE early.
Fix: a 0.9 um PMOS beside the column's precharge in jerram_replica (1.2 um in all). In
standby PRE_B is low and both devices are on, so they add no off-state leakage: the column
pin read 0.387 uA at ff 85 C with this and the wider DONE buffer, against 0.384 uA before
both (standby, extracted array).
After: RBL_REP back in 1.26 ns, with the data RBL's 1.28 ns; in read_access, 6 ns after
CLK rise, RBL_REP is at 1.057 V and the data RBL at 1.059 V.

`signoff sim signoff/jerram.toml read_back_to_back --corner ss --samples 0` (schematic
slice with the drawn array's line capacitance, two reads of row 15 with CLK 8 ns high and
8 ns low, the 120 mV disturbance from t = 0), 2026-12-26:

| figure | 0.3 um precharge | 1.2 um precharge |
|---|---|---|
| margin of the first read | 75.4% | 78.3% |
| margin of the second read | 76.6% | 78.6% |
| RBL_REP at the second CLK rise | 1.132 V | 1.140 V |
| precharge on to RBL_REP at 90% | 3.46 ns | 1.26 ns |
| precharge on to the data RBL at 90% | 1.28 ns | 1.29 ns |

Precharge returns 4.5 ns after the CLK rise at this corner, so RBL_REP was back 8.0 ns
after the rise with the old device and is back 5.8 ns after it now, as the data bitline
is. With phases of 8 ns, both recovered before the second read.

read_margin without mismatch (`--samples 0`, same slice) after the change: 87.3% at ss and
74.0% at sf -40 C (`--at tdist=-2.1e-9`), 60.6% at fs 85 C (`--at temp=85 --at
tdist=1.7e-9`), against 85.5%, 72.1% and 59.2% before it.

read_access on the extracted array (`signoff sim signoff/jerram.toml read_access --corner
ss --at temp=-40`, and `--at temp=85`, 2026-12-26) went from 3.035 and 3.056 ns to 3.048 and 3.068 ns:
the wider device's drain adds a little to RBL_REP.
