# Operating point of the slice benches under mismatch

Seen: the first full runs of the slice rows lost 3 of 30 read_margin samples at sf -40 C and
1 of 30 write_pulse samples at ss -40 C. Dynamic and true gmin stepping, source stepping and
the transient operating point all failed, with singular matrices at internal nodes of single
devices (a latch device in jerram_ctrl, a read buffer device of one cell).
Cause: not found beyond the solver; the same decks converge at every nominal corner.
Fix: `.option rshunt=1e10` in the three slice decks, a 10 Gohm shunt on every node.
After: all 60 cold read_margin samples and all 120 write samples converge. The read margin of
the samples that converged before moved by less than 0.1 point; the write flip time moved by
about 2% (4 ps), which is of the order of the 50 ps step limit's interpolation error.

Later, where a slice run's time goes (one read_margin sample at ss -40 C from the CI run of
2026-12-26, rerun alone with `rusage`): 17.4 s in all, 3.4 s reading the netlist and the
kit's models, about 8.3 s in the operating point (the direct Newton step fails and dynamic
gmin stepping takes over: 435 of the run's 1,053 iterations) and 5.7 s in the transient
(618 iterations, 132 time points). So the operating point, not the model loading, is the
larger half. `.option noopiter` (straight to gmin stepping) took 16.0 s with the same
margin_pct (57.92); `itl1=20` saved nothing. Neither is in the decks yet.
A guess from another sample does what the options do not: the operating point of sample 1
at ss -40 C, written by ngspice's `wrnodev` (698 node voltages) and given to sample 2 as
`.nodeset` lines (the cells' and latches' `.ic` lines still win on their nodes), let the
direct Newton step converge in 17 iterations without gmin stepping; sample 2 ran in 9.4 s
against 15.1 s, with the same margin_pct (77.329). A `.nodeset` is only a starting guess,
so a stale one costs time, never a wrong figure. Not in the decks yet: one guess a corner
for the slices (and the same for standby, the core read and test_mode) would take about a
third off each run.

In read_margin's slice (benches/read_slice.inc, shared with read_back_to_back) since: the
typical corner's operating point from `python3 -m jerram.nodeset read_margin --out
tests/cases/read_slice_nodeset.inc` (697 nodes). Sample 1 of read_margin at ss -40 C
(`signoff sim signoff/jerram.toml read_margin --corner ss --at tdist=-2.1e-9 --samples 2
-j 1`, its deck rerun alone twice with `/usr/bin/time`, 2026-12-26) ran in 12.2 and 12.8 s
with dynamic gmin stepping before, and in 7.5 and 7.2 s without it after, with the same
margin_pct (85.80). read_back_to_back at ss without mismatch printed the same figures with
and without the guesses.
