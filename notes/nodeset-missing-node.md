# Operating-point guesses stopped a run when their node was gone

Seen: with the keeper fault's patch applied (it removes the keeper's inner node keep_m),
read_margin at ss and sf -40 C stopped with ".nodeset syntax error" on the line for
xpre14.keep_m, so the fault would have counted as not caught (`signoff sim`, 2026-12-26).
Cause: ngspice stops on a `.nodeset` whose value is an expression (`{0.855*vdd}`) when its
node does not exist, and only warns when the value is a plain number.
Fix: jerram/nodeset.py writes the typical corner's node voltages in volts. At ss and sf
the guess is 10% off the rails and the direct Newton step still converges: read_margin
without mismatch read 87.323% (ss) and 73.993% (sf) with either form, with no gmin
stepping; with the keeper patch it reads 10.4% at sf and fails read_margin_nominal.
