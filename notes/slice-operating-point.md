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

Later, in the decks: `python3 -m jerram.nodeset write_pulse --out tests/cases/row_slice_nodeset.inc`
(`make nodesets`) runs the row slice once at tt without mismatch, takes ngspice's initial
transient solution (639 nodes) and writes it as `.nodeset` lines (first in fractions of vdd, now in volts:
notes/nodeset-missing-node.md), so one file serves every corner and sample; benches/row_slice.inc includes it, for
write_pulse and write_end. The decks `signoff sim` wrote, run alone in ngspice with and
without the file (2026-12-26, schematic slice):

| run | without the guess | with it |
|---|---|---|
| write_pulse, ss -40 C, sample 1 | 12.07 s, pulse_ratio 9.94108 | 7.29 s, pulse_ratio 9.94208 |
| write_pulse, ss -40 C, no mismatch (`signoff sim --samples 0`, wall) | 11.2 s, pulse_ratio 10.345 | 8.5 s, pulse_ratio 10.346 |
| write_end, ff 85 C, sample 1 (two runs side by side) | 11.40 s, t_wwl_off_to_pre_ns 0.370862, cell_flips 0 | 9.20 s, 0.370862, 0 |

With the guess no run went to gmin stepping. The pulse ratio moved by 0.01%, within the
solver's tolerance; write_end saves less because its transient is 7 ns to write_pulse's 5.
With the guess the whole mismatch rows read as in the last CI run: write_pulse at sf -40 C
8.0276 (30 samples, 3 sigma; CI 8.027) and write_end at fs 85 C every sample's
t_wwl_off_to_pre_ns to the four digits of the CI table (least 0.715 ns), cell_flips 0,
with none of the 60 samples in gmin stepping (`signoff sim ... --samples 30 -j 2`, 2 min
24 s and 2 min 19 s of wall).

In read_margin's slice (benches/read_slice.inc, shared with read_back_to_back) since: the
typical corner's operating point from `python3 -m jerram.nodeset read_margin --out
tests/cases/read_slice_nodeset.inc` (697 nodes). Sample 1 of read_margin at ss -40 C
(`signoff sim signoff/jerram.toml read_margin --corner ss --at tdist=-2.1e-9 --samples 2
-j 1`, its deck rerun alone twice with `/usr/bin/time`, 2026-12-26) ran in 12.2 and 12.8 s
with dynamic gmin stepping before, and in 7.5 and 7.2 s without it after, with the same
margin_pct (85.80). read_back_to_back at ss without mismatch printed the same figures with
and without the guesses.
