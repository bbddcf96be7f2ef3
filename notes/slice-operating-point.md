# Operating point of the slice benches under mismatch

Seen: the first full runs of the slice rows lost 3 of 30 read_margin samples at sf -40 C and
1 of 30 write_pulse samples at ss -40 C. ngspice's dynamic and true gmin stepping, source
stepping and the transient operating point all failed, with singular matrices at internal
nodes of single devices (a latch device in jerram_ctrl, a read buffer device of one cell).
Cause: not found beyond the solver; the same decks converge at every nominal corner.
Fix: `.option rshunt=1e10` in the three slice decks, a 10 Gohm shunt on every node (0.1 nA
at 1 V, small beside the keeper current and the cells' on-currents).
After: every one of the failed samples converges, with figures inside the spread of the others.
