# model_agreement: operating point of the one-cycle core read

Seen: model_core_read (the whole core with the extracted array, 256 cells and the 16 output
latches set by .ic, 6 ns) took 121 s at tt, of which 86 s went to the operating point
(dynamic gmin stepping) and 21 s to the transient (`rusage all`, one run alone).
Tried: `.option rshunt=1e10` (126 s, no change); `.nodeset` in place of .ic (37 s, but gmin
stepping lost the guesses and 8 of 16 DOUT bits read the wrong word); `tran ... uic` with .ic
on the cells, bitlines and DONE (35 s, but the control started from 0 V nodes and raised RWL
and DONE before CLK); `itl1=1000 gminsteps=0` (stopped after 5 minutes).
Kept: .ic with the operating point, and one read instead of two, so each corner costs one
core run. The cause of the failed direct Newton step is not found yet.

Later (model_core_read at tt from the CI run of 2026-12-26, rerun alone with `rusage all`):
of 128 s, 17 s go to reading and expanding the netlist, 21 s to the transient (591
iterations at 31 ms) and the rest to the operating point: 357 iterations of dynamic gmin
stepping whose matrix loads take 94 s, about 0.26 s an iteration, eight times a transient
iteration's. `.option noopiter` (no direct Newton attempt before the gmin stepping) took
the run from 158 to 133 s with the same t_access (1.80947 ns); not yet in the deck. Why an
operating-point iteration of the PSP devices costs so much more than a transient one is
not found yet; the slice benches and standby spend most of their time the same way
(notes/slice-operating-point.md).
