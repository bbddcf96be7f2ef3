# CI: the order signoff hands out its runs

Seen: the clean-clone `.ci/run` of commit 5675023 took 94 min 50 s on 8 cores. Its
whole-macro runs are the ten macro_rw runs (five corners at 120 and 200 mV), the first
rows of the locked limits, so they are the first ten runs signoff hands out. With
`-j 8` the first eight start at once and the other two start only when one of those
ends, about 35 minutes in, and end last; the drawn array's configuration ran after the
model's, and the self-test flow before both.
Cause: signoff starts a configuration's runs in the order of its rows, `-j` of them at a
time, and the Makefile ran the configurations one after another.
Fix: the model configuration runs with at least ten runs at once, so all ten macro_rw
runs start together and share the cores; the drawn blocks' configurations run beside
it, while the self-test flow builds the routed controller that standby needs.

Measured on the way (macro_rw's deck as `signoff sim` wrote it at tt on the drawn
array's extraction, cut to 30 ns, run outside CI with `/usr/bin/time`, 2026-12-26): one
run alone took 83.5 s of user time; four side by side 80.4 to 84.3 s each; eight side
by side, with four other simulations on the machine, 81.7 to 83.9 s each, at twice
the wall time. Running side by side costs no CPU time here, so fewer runs at once is no
lever on the CPU-minutes, only on the order. `rusage all` on the same deck cut to 60 ns:
135.5 s of transient for 1,389 time points and 5,144 Newton iterations, 2.26 s per
simulated ns of CPU time, plus 12 s of parsing and 12 s of operating point.

After: the clean-clone `.ci/run` of commit d16167f (with the slices' and the core read's
stored operating points, the shorter power, startup and write_margin benches and the
faults on the nominal read_margin row) took 63 min 4 s on 8 cores and 483 CPU-minutes.
The ten macro_rw runs started together and ended after 44 minutes, 33 to 35 CPU-minutes
each (process accounting); the drawn array's configuration ran beside them.
