# SAE fell short of the rail on the drawn columns

Seen: with the drawn column in jerram_core, the model's one-cycle core read at tt
(model_agreement, extracted array, decoder and columns) left every DOUT that had to fall
where it was. SAE peaked at 0.82 V and the latches' q fell only to 0.45 V before the
feedback pulled it back.
Cause: the SAE buffer (1.6/0.8 um) was sized for the estimated 22 fF of wire plus the
latch gates, about 36 fF. The drawn column carries 3.15 fF of SAE wire of its own, so the
line now holds about 70 fF, and the buffer could not swing it within the fixed pulse of
five delay stages.
Fix: the SAE buffer at 4.8/2.4 um and its NAND3 at twice its width (cells/jerram_ctrl.sp).
After: SAE reaches 1.21 V at tt and every latch flips by the pulse's fall (the same core
read, extracted, run by hand from signoff's deck, 2026-12-26); in the clean-clone CI of
commit 2d51d8b (extracted) macro_rw reads every bit right at every corner and read access
at ss is 3.18 ns at -40 C and 3.24 ns at 85 C.
