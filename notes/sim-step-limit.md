# Whole-macro transients: what sets the step, and why the 50 ps limit stays

Seen: macro_rw costs about 2.1 s per simulated ns with a 50 ps step limit (trap, KLU).
With a larger limit the whole-macro transients stop with "timestep too small, trouble
with node vdd": macro_rw at tt with 500 ps or 1 ns at 51 ns, read_access at ss -40 C with
200 ps at 13.9 ns, just as a delay line in jerram_ctrl starts to switch.
Cause: not the supply node itself. A quiet stretch lets the step grow; the first step into
a new event (a delay line, a wordline) then spans several gate delays and Newton does not
converge. The retries start from that diverged iterate, and the PSP devices (OSDI) bring no
voltage limiting to pull them back, so the step is cut to nothing. Node vdd is where the
iterate runs away first: every device's current passes through the 2 ohm source. A 1 mohm
source ran through (diagnosis only), and the same happens in a 40-stage inverter chain:
about 6.5 Newton iterations a time point whatever the options.
Tried, on the first 130 ns of macro_rw at tt (iterations are the cost, at 25 to 40 ms
each; four to eight runs shared the machine, so seconds are not comparable):

| settings | iterations | time points | result |
|---|---|---|---|
| trap, 50 ps (kept) | 10,148 | 3,008 | ran through |
| trap xmu=0.4, 200 ps | 8,078 | 1,255 | ran through, also at 200 mV; read_access at ss -40 C stopped at 13.9 ns, at 85 C it read 2.455 ns against 2.486 ns with 50 ps (31 ps off) |
| trap xmu=0.4, 200 ps, trtol=20 | 14,622 | 1,005 | stopped at 110 ns |
| trap xmu=0.4, 500 ps, 10 pF on vdd | 9,052 | 428 | stopped at 51 ns |
| trap, 1 ns; disturbance as a smooth source (no breakpoints) | 3,464 | 178 | stopped at 32 ns |
| trap, 300 ps, smooth disturbance | 7,177 | 868 | ran through |
| gear, 200 ps | 8,885 | 1,460 | ran through |
| trap, 1 ns, abstol 1e-10, vntol 1e-5 | 3,326 (53 ns) | 420 | as without them |

Fix: none found that keeps read access within 10 ps and runs at every corner. The 50 ps
limit stays in macro_rw and read_access (method trap, KLU); the cost per ns stands in
signoff/pending (sim_speed), and the benches were shortened instead (standby sets its
stored state with .ic).
Earlier, with method=gear, macro_rw stopped the same way at 91 and 171 ns, and startup
with a 1 ns limit on its supply ramp stopped at ss -40 C (694 ns); startup now runs with
100 ps throughout. A run that stops early passes nothing: signoff voids a run with an
ngspice error, and every strobe bench checks that it reached its end time.

Later, startup: its 1,150 ns ran with a 100 ps limit throughout. With 250 ps it ran
through at all five corners with faults = 0 (the CI run's decks run directly in ngspice, one alone
at a time or a few side by side): at ss -40 C 12,129 iterations and 4,741 time points in
542 s, against 25,898 and 11,578 in 1,018 s with 100 ps. The bench now uses 250 ps.
startup judges only faults (wordlines, precharge, the first write and read), not timing.

Later, where the time goes (macro_rw at tt on the drawn array's extraction: the deck
`signoff sim` wrote, cut to its first 100 ns and rerun alone outside CI with `rusage all`): 263 s
of transient, 7,833 Newton iterations over 2,317 time points (3.4 a point; 2,000 points are
the least the 50 ps limit allows), and 226 s of it in loading the matrix: 29 ms an
iteration for about 3,700 PSP transistors, 73% of them the array's. A sampling profile
(`perf`, 15 ns) puts 42% of all cycles in the PSP model's evaluation and another 13% in
the maths library it calls; factor and solve take 10%. The cost is the device evaluations
themselves, and the step limit sets only part of their count (the 200 ps trials above took
8,078 iterations against 10,148).
Tried: the kit's PSP 103 source compiled here with OpenVAF for this machine's processor in
place of the kit's generic build (the same deck cut to 40 ns, three runs side by side): 106.4 s against
107.4 s, the same iterations and time points. Not kept: no gain, and a build for one
processor would not run on every machine.
Tried too, on the same 100 ns with the 50 ps limit (three runs side by side): reltol 2e-3
(7,643 iterations), reltol 3e-3 (7,559), and abstol 1e-10 with vntol 1e-5 (7,609), against
7,833 with the defaults: at most 3.5% fewer, since most time points sit at the step limit
and each needs about three Newton iterations whatever the tolerances. Not kept.

Later, startup again: with trap and a 20 ns settle, a 1 ns and a 500 ps limit both stopped
at ss -40 C ("timestep too small" at 735 and 736 ns, node vdd, the ramp at 0.79 V), so the
250 ps limit stays; we found no way in ngspice to give the ramp alone a larger one. The
settle after the ramp is now 20 ns in place of 100 (1,070 ns in all): the wordline check
still covers the whole ramp and the settle up to 10 ns before the first CLK rise, and the
bitlines must have precharged 80 ns sooner. The decks run alone in ngspice on the extracted
array (2026-12-26, `rusage all`, two runs side by side):

| corner | 100 ns settle | 20 ns settle |
|---|---|---|
| ss -40 C | 409 s, 12,129 iterations, 4,741 time points, faults 0 | 355 s, 11,599, 4,426, faults 0 |
| ff 85 C | 366 s, 11,418, 4,759, faults 0 | 320 s, 10,712, 4,438, faults 0 |

With the 20 ns settle tt, sf and fs ran through with faults 0 as well (336, 344 and 345 s).
A 350 ps limit with the 20 ns settle ran through at ss (301 s, 9,199 iterations, 3,216 time
points, faults 0) and ff (279 s, faults 0), but stopped at sf -40 C and fs 85 C during the
read ("timestep too small" at 1,052 and 1,057 ns, node vdd), so not only the ramp is at
risk: the limit stays at 250 ps.
