# The supply node stopped the power and startup runs

Seen: with the drawn decoder and columns in jerram_core, the clean-clone CI run stopped
power at tt (91.6 ns) and startup at ss (1,033 ns) with "timestep too small", trouble
with node vdd; the ten macro_rw runs went through. The same power deck run alone to 95 ns
went through too, so the stop depends on the exact sequence of time points.
Cause (not proven): the supply node sits behind the 2 ohm source resistance with the drawn
blocks' supply capacitance on it, a stiff node for 50 ps steps, where trapezoidal steps can
ring until the step collapses; the same message stopped macro_rw at larger step limits
before (notes/sim-step-limit.md).
Fix: power and startup integrate with Gear (`.option method=gear` in both decks); macro_rw
and the slices keep trapezoidal integration, with which every run went through.
After: power at tt 141.2 uW, startup 0 faults at ss and ff (signoff sim, extracted,
2026-12-26, before the input latches were resized); in the clean-clone CI of commit 2d51d8b
(extracted) power 150.4 uW at tt and startup 0 faults at every corner, each run to its end.
