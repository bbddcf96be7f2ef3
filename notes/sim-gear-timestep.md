# Whole-macro transients stopped with "timestep too small" under gear

Seen: macro_rw at tt with method=gear and KLU stopped at 91 ns and at 171 ns ("trouble
with node vdd", timestep 1e-22), so the run printed strobes of a waveform that had
ended: every read read back 0xFFFF (282 bit errors). read_access with a 1 ns step
limit stopped the same way under gear and under trap.
Cause: a numerical failure of the solver on the full macro with PSP devices at a
write's edges, not a circuit fault: the same circuit runs through under trap, and
under gear with reltol 1e-4, which costs 1.7x the time (read_access at tt: 1.656 ns
gear 1e-4, 1.665 ns trap, 600 s against 358 s).
Fix: [spice] options method=trap klu for every bench (KLU alone cut a 30 ns run from
240 s to 72 s against Sparse 1.3), step limits of 50 to 100 ps kept. A run that stops
early prints nothing that passes: the strobes read the last point, so a future
abort shows as bit errors, and signoff voids a run with an ngspice error.
