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

Later, a shorter sweep: the 0.1 ns limit on a 1,100 ns run made write_margin cost 19
CPU-minutes in CI (300 runs). In the 60 runs below every flip lay between 0.51 VDD (ff
85 C) and 0.76 VDD (sf -40 C), so WWL now rises to 0.35 VDD in 35 ns, sweeps at the same
VDD per us to 0.9 VDD and reaches VDD 10 ns later (635 ns in all). `signoff sim
signoff/jerram.toml write_margin --samples 30`, 2026-12-26, schematic cell:

| corner | wm_mv, mean - 3 sigma (mean), 1,100 ns | the same, 635 ns |
|---|---|---|
| sf -40 C | 242.855 (341.83) | 242.855 (341.83) |
| ff 85 C | 550.874 (652.64) | 550.874 (652.64) |

Every sample's wm_mv is the same to the digits printed. Sample 1 at sf -40 C run alone in
ngspice took 2.2 to 2.7 s before and 1.3 s after. A sweep four times as fast throughout
(250 ns) read 2.8 mV lower at sf -40 C (240.03), as the flip lags a faster ramp, so the
rate across the flips stays.
