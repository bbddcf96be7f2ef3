# write_margin lost a mismatch run to "timestep too small"

Seen: one of 300 write_margin runs (ff 85 C sample 30 on one draw; fs -40 C or sf -40 C
samples on others) stopped with ngspice's "timestep too small" about 250 ps into the
cell's flip, so the row had a voided sample (signoff sim write_margin, all corners).
Cause: the bench limited the step to 1 ns on a quasi-static 1 us wordline ramp; at the
flip the regenerative cell moves in tens of picoseconds and the solver, entering it
with a 1 ns step, could not cut the step far enough. A 50 fF capacitor on VDD or a
shunt resistance only moved the failure to other samples.
Fix: TMAX 0.1 ns in benches/write_margin.sp. After: 0 failures in 600 runs (two seed
draws), about 1 s a run; the figures moved by under 1 mV.
