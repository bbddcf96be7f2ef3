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

Later, a guess beside the .ic lines: `python3 -m jerram.nodeset model_agreement --deck
model_core_read` (`make nodesets`) writes the core read's operating point at tt without
mismatch (1,998 nodes of the extracted core; fractions of vdd in the runs below, volts since) to
tests/cases/model_core_read_nodeset.inc, which the deck includes after its .ic state. The
.ic lines still hold the cells and latches, so the guesses cannot be lost as before. The
deck model_agreement wrote, run alone in ngspice with and without the file (2026-12-26,
extracted array, `rusage all`):

| corner | without the guess | with it | t_access, both |
|---|---|---|---|
| tt | 121.0 s (1,049 iterations, gmin stepping) | 35.1 s (595 iterations) | 1.80947 ns |
| ff | 136.0 s (1,107 iterations, gmin stepping) | 30.7 s (674 iterations) | 1.3303 ns |

Both runs found all 16 DOUT edges, and t_clk_rwl, t_rep, t_det, t_done_sae and t_sae_dout
are the same to the digits printed. The whole model_agreement bench (`signoff sim
--samples 0`, wall) took 203.5 s at tt before and 124.5 s after (3.176% both). With the
guess it read the last CI run's access_error_pct at every corner, and no core read went to
gmin stepping:

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| access_error_pct | 3.176 | 3.264 | 3.48 | 3.256 | 3.334 |
| wall, whole bench | 124.5 s | 127.7 s | 135.2 s | 110.5 s | 120.4 s |
