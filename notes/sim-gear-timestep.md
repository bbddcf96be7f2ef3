# Whole-macro transients stopped with "timestep too small"

Seen: macro_rw at tt with method=gear and KLU stopped at 91 ns and at 171 ns ("trouble
with node vdd", timestep 1e-22), so the run printed strobes of a waveform that had
ended: every read read back 0xFFFF (282 bit errors). read_access with a 1 ns step limit
stopped the same way under gear and under trap. With method=trap, reltol 1e-3 and a
100 ps step limit, macro_rw at 120 mV ran through at tt (0 bit errors) but the 200 mV
stretch run stopped at 311 ns, again at node vdd, about 1 ns after a write's CLK rise.
Cause: a numerical failure of the solver on the full macro with PSP devices at the end
of a write (the wordline kicks above VDD as it falls), at the supply node, which has
no capacitance of its own: the same circuit runs through with tighter settings, and a
1 pF capacitor on that node made it fail sooner (11 ns).
Fix: [spice] options method=trap klu, and a 50 ps step limit in macro_rw. Either that
limit or reltol 1e-4 alone carried the 200 mV run past 311 ns (tt, first 330 ns: 760 s with reltol
1e-4, 645 s with the 50 ps limit, so the limit was kept for its cost; KLU alone cut a 30 ns run from 240 s to 72 s against
Sparse 1.3). read_access at tt agrees within 9 ps between gear reltol 1e-4 (1.656 ns)
and trap (1.665 ns). A run that stops early passes nothing: signoff voids a run with an
ngspice error, and the strobes would read the last point as bit errors.
The startup bench, with a 1 ns step limit on its 1 us supply ramp, stopped the same way
at ss -40 C (694 ns, VDD at 0.75 V; the truncated waveform counted 64 faults) while tt,
ff and sf ran through; its limit is now 100 ps throughout.
A first clean-clone CI run also lost every macro_rw run to the bench's 30 minute limit
(eight runs side by side take about 26 minutes each after the settings above, more
before); the limit is now 120 minutes for macro_rw and 60 for the other macro benches.
