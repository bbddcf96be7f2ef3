# The old row's read wordline fired with the new one at ss

Seen: macro_rw at ss, 200 mV (clean-clone CI, drawn decoder and columns): the read of
address 15 returned bits 6, 8, 13 and 14 as 0, and DOUT changed twice. The waveform shows
RBL of those columns pulled to 0.36 V as RWL15 rose, with the cells still holding 1. The
address pins hold the complement of each address until 0.5 ns before CLK rise, so the
predecoder lines switch from row 0 to row 15 just as RCLK rises; row 0 holds 0 in exactly
those four columns. In a one-cycle core read at ss with the supply at 0.98 V (the deck
signoff writes for model_core_read, address 0 switching to 15 0.5 ns before CLK rise),
RWL0 rose to 1.01 V: the old predecoder lines fell 0.6 to 0.7 ns after RCLK.
Cause: the address latches' output inverter (0.30/0.15 um) drives each address line's
estimated wire, the drawn decoder's address run (6 to 10 fF, extracted) and its gates;
the latch output arrived 0.25 ns after CLK rise, and the drawn predecoder lines (28 to
35 fF against the 10.5 fF estimate) then fell late. A 3x predecoder output NMOS did not help.
Fix: the latch output inverter at 1.2/0.6 um (jerram_latch, every input latch).
After: in the same one-cycle core read RWL0 peaks at 0.7 mV, the old pre lines fall at 1.90
to 1.95 ns against RCLK at 1.87 ns, and RWL15 rises 0.44 ns sooner (extracted array, decoder
and columns, run by hand from signoff's deck); macro_rw gives 0 bit errors at every corner
at 120 and 200 mV in the clean-clone CI of commit 2d51d8b (extracted). A one-bit change
still let the phases lead the old line; RCLK and WCLK now wait for a decoder replica
(notes/decoder-one-bit-race.md).
