# The phases rose before the old row's pre line fell after a one-bit address change

Seen: a read of 12 after 13, only A0 changing 0.5 ns before CLK's rise, was reported to
return 0000 on the whole macro at ss with the supply at the 120 mV square's low level, in
one fixed-seed mismatch sample of five, the old row's RWL at 1.03 V. On the address_race
slice (ss -40 C, 1.02 V) RCLK or WCLK rose through 0.1 VDD 0.33 to 0.47 ns before the old
row's pre line fell through it, nominal and in all 30 samples, though no bit or cell was
wrong (old wordline at most 2 mV); the reported case rerun here on jerram_macro at 0.98 V,
nominal draw, read right too (old RWL 7 mV). Every macro bench flipped all four address bits.
Cause: RCLK and WCLK followed CLK by a fixed delay. After a one-bit change one 0.5/0.2 um
PMOS alone lifts the old predecoder NAND2, whose 0.8 um line inverter then discharges about
50 fF of pre line and NAND3 gates.
Fix: the control's phase NANDs wait for a decoder replica started on ck (address inverter,
jerram_predec with one input switching, 35 fF MIM and the eight NAND3 gates of a pre line),
and the predecoder's NAND2 PMOS are 1.0/0.2 um and its line N 1.6 um (drawn and extracted).
Tried first: a second replica for the new line's rise behind a NOR read 4.31 ns at ss 85 C,
over the 4 ns stretch; the falling replica alone about 4.0 ns (slice estimate).
After: the phase follows the old line by 0.45 ns at 1.02 V and 0.36 ns at 0.98 V, 0.37 to
0.48 ns over 10 samples; read access 3.77 ns at ss 85 C, 3.72 ns at -40 C (was 3.24, 3.18);
model agreement 2.0 to 2.3% (tt, ss, ff). All from `signoff sim`, extracted decoder and column,
and repeated by the clean-clone CI of commit d1d2bb9. The filed case on jerram_macro with the
120 and 200 mV squares at ss, run by hand once, read right, the old RWL at most 9 mV.
