* jerram_rowdec: row decoder and wordline drivers, 4 address bits to 16 rows x (WWL, RWL).
*   Static NAND-inverter decoder. Each address bit gets its complement from one small
*   inverter; two 2-to-4 predecoders (NAND2 + inverter) make pre_lo0..3 from A1:A0 and
*   pre_hi0..3 from A3:A2; each row r has two drivers, NAND3(pre_lo[r mod 4],
*   pre_hi[r div 4], WCLK) + inverter into WWLr and NAND3(pre_lo, pre_hi, RCLK) + inverter
*   into RWLr. WCLK and RCLK are the control's active-high phase pulses (one per cycle,
*   both low while CLK is low), so with WCLK = RCLK = 0 every wordline is held low
*   whatever A is; A only has to settle while CLK is low.
*   Ports: A3 A2 A1 A0 WCLK RCLK WWL15..WWL0 RWL15..RWL0 VDD VSS
*     A3..A0 true polarity from the control's input latches; WWL/RWL drive the near
*     ends of the rows of jerram_array.
*   Sized for: edges at ss 1.08 V -40 C into one row of jerram_array (WWL: 32 write-access
*   gates, RWL: 16 read-access N and 16 read-buffer P gates, each with 68 um of wire; about
*   25 fF each from the array plus the driver's own drain); standby current at ff 1.32 V
*   85 C, where the 32 drivers' pull-ups, off, dominate: one L = 0.3 um device gives a
*   better on (ss) to off (ff) current ratio than two stacked shorter ones, so no stack.
*   Key figures (far end = the row's wire past column 15; A and phases from 300 ohm, 100 ps
*   edges; from a scratch bench of this block on the schematic array at each corner):
*     corner          RCLK->RWL 50%  RWL rise/fall  WCLK->WWL 50%  WWL rise/fall  (far end)
*     ss 1.08 V -40 C     0.24 ns     133 / 117 ps      0.24 ns     139 / 122 ps
*     ss 1.08 V  85 C     0.25 ns     159 / 124 ps      0.25 ns     165 / 129 ps
*     tt 1.20 V  27 C     0.17 ns     113 /  82 ps      0.17 ns     117 /  84 ps
*     phase fall to far-end wordline 50%: 0.28 to 0.29 ns at ss -40 C, 0.29 ns at ss 85 C.
*     Standby current, WCLK = RCLK = 0, ff 1.32 V 85 C, mean of a settled transient:
*       146.4 to 147.3 nA over A = 0, 5, 10, 15 (A = 0 the highest). The project's
*       standby bench reruns it for the whole macro as idd_row_ua.
*     Input capacitance (charge over the edge / VDD, ss -40 C): RCLK 49 fF, WCLK 49 fF,
*       A3 and A1 6.0 fF, A2 and A0 6.4 fF (tt: 50 fF, 50 fF, 6.4 fF, 6.8 fF).
*     Address path (A 50% to pre line 50%, ss 85 C): old line falls within 0.39 ns, new
*       line rises within 0.50 ns (ss -40 C: 0.37, 0.45 ns). The phase must rise after the
*       old line has fallen; an unselected row then stays below 2 mV.
*     Every address 0..15 with an RCLK and a WCLK pulse at tt: only its own row rises
*       (512 wordline checks, none wrong).
*   Quirks: at ss 85 C the far-end rise is 159 ps (RWL) and 165 ps (WWL), over the 150 ps
*     target; holding it there (148 ps) needs the driver P at 7.5 um and the NAND3 N at
*     1.6 um, which takes the standby current to about 170 nA (scratch run), so the
*     standby budget was kept and this is left open. On the phase fall a wordline first
*     kicks up, by 0.11 V above VDD for about 0.17 ns at ss -40 C (90 mV at tt), through
*     the gate capacitance of the long driver P, before it falls. The replica column's
*     RWL driver (jerram_replica) must copy the RWL NAND3 and inverter below exactly.
*   Junctions: unshared diffusion ends 0.34 um, diffusion between series devices 0.19 um;
*   two-finger devices (ng=2) have the drain in the middle (0.38 um) and sources at both ends.
.subckt jerram_rowdec A3 A2 A1 A0 WCLK RCLK WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8
+ WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7
+ RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 VDD VSS
* ==== address complements: one small inverter a bit (A comes from a latch output, P0.3/N0.15) ====
xmp_ainv0 a0_b A0 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; a_b rises in 0.09 ns (ss) into two NAND2 gates; L 0.2 keeps its leakage small while A = 1
xmn_ainv0 a0_b A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; a_b falls in 0.07 ns (ss); A sees this inverter and two NAND2 gates (~6 fF)
xmp_ainv1 a1_b A1 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as xmp_ainv0
xmn_ainv1 a1_b A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xmn_ainv0
xmp_ainv2 a2_b A2 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as xmp_ainv0
xmn_ainv2 a2_b A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xmn_ainv0
xmp_ainv3 a3_b A3 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as xmp_ainv0
xmn_ainv3 a3_b A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xmn_ainv0
* ==== predecoders: NAND2 + inverter; pre_lo from A1:A0, pre_hi from A3:A2 ====
* Each pre line drives 8 NAND3 inputs (4 rows x WWL and RWL). Not gated: in standby one line
* of each group is high, three are low.
* pre_lo0 = not A1 and not A0
xmp_pn_lo0a pre_lo0_b a1_b VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; lifts pre_b (old line off) ~0.13 ns after a_b (ss); the one low NAND2 a group leaks through both P in standby: L 0.2
xmp_pn_lo0b pre_lo0_b a0_b VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmn_pn_lo0a pre_lo0_b a1_b pn_lo0_m VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u ; stack of two: pre_b falls 0.11 ns after A (ss) into the pre inverter
xmn_pn_lo0b pn_lo0_m a0_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u ; as xmn_pn_lo0a
xmp_pi_lo0 pre_lo0 pre_lo0_b VDD VDD sg13_lv_pmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 8 NAND3 gates + 42 um of wire, 50% in 0.23-0.26 ns (ss); three of four lines sit low in standby: L 0.35
xmn_pi_lo0 pre_lo0 pre_lo0_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; the old line falls in 0.18-0.19 ns (ss), ahead of the phase (no glitch on the old row)
* pre_lo1 = not A1 and A0
xmp_pn_lo1a pre_lo1_b a1_b VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmp_pn_lo1b pre_lo1_b A0 VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmn_pn_lo1a pre_lo1_b a1_b pn_lo1_m VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u ; as xmn_pn_lo0a
xmn_pn_lo1b pn_lo1_m A0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u ; as xmn_pn_lo0a
xmp_pi_lo1 pre_lo1 pre_lo1_b VDD VDD sg13_lv_pmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xmp_pi_lo0
xmn_pi_lo1 pre_lo1 pre_lo1_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; as xmn_pi_lo0
* pre_lo2 = A1 and not A0
xmp_pn_lo2a pre_lo2_b A1 VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmp_pn_lo2b pre_lo2_b a0_b VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmn_pn_lo2a pre_lo2_b A1 pn_lo2_m VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u ; as xmn_pn_lo0a
xmn_pn_lo2b pn_lo2_m a0_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u ; as xmn_pn_lo0a
xmp_pi_lo2 pre_lo2 pre_lo2_b VDD VDD sg13_lv_pmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xmp_pi_lo0
xmn_pi_lo2 pre_lo2 pre_lo2_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; as xmn_pi_lo0
* pre_lo3 = A1 and A0
xmp_pn_lo3a pre_lo3_b A1 VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmp_pn_lo3b pre_lo3_b A0 VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmn_pn_lo3a pre_lo3_b A1 pn_lo3_m VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u ; as xmn_pn_lo0a
xmn_pn_lo3b pn_lo3_m A0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u ; as xmn_pn_lo0a
xmp_pi_lo3 pre_lo3 pre_lo3_b VDD VDD sg13_lv_pmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xmp_pi_lo0
xmn_pi_lo3 pre_lo3 pre_lo3_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; as xmn_pi_lo0
* pre_hi0 = not A3 and not A2
xmp_pn_hi0a pre_hi0_b a3_b VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmp_pn_hi0b pre_hi0_b a2_b VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmn_pn_hi0a pre_hi0_b a3_b pn_hi0_m VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u ; as xmn_pn_lo0a
xmn_pn_hi0b pn_hi0_m a2_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u ; as xmn_pn_lo0a
xmp_pi_hi0 pre_hi0 pre_hi0_b VDD VDD sg13_lv_pmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xmp_pi_lo0
xmn_pi_hi0 pre_hi0 pre_hi0_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; as xmn_pi_lo0
* pre_hi1 = not A3 and A2
xmp_pn_hi1a pre_hi1_b a3_b VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmp_pn_hi1b pre_hi1_b A2 VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmn_pn_hi1a pre_hi1_b a3_b pn_hi1_m VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u ; as xmn_pn_lo0a
xmn_pn_hi1b pn_hi1_m A2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u ; as xmn_pn_lo0a
xmp_pi_hi1 pre_hi1 pre_hi1_b VDD VDD sg13_lv_pmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xmp_pi_lo0
xmn_pi_hi1 pre_hi1 pre_hi1_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; as xmn_pi_lo0
* pre_hi2 = A3 and not A2
xmp_pn_hi2a pre_hi2_b A3 VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmp_pn_hi2b pre_hi2_b a2_b VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmn_pn_hi2a pre_hi2_b A3 pn_hi2_m VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u ; as xmn_pn_lo0a
xmn_pn_hi2b pn_hi2_m a2_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u ; as xmn_pn_lo0a
xmp_pi_hi2 pre_hi2 pre_hi2_b VDD VDD sg13_lv_pmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xmp_pi_lo0
xmn_pi_hi2 pre_hi2 pre_hi2_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; as xmn_pi_lo0
* pre_hi3 = A3 and A2
xmp_pn_hi3a pre_hi3_b A3 VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmp_pn_hi3b pre_hi3_b A2 VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmp_pn_lo0a
xmn_pn_hi3a pre_hi3_b A3 pn_hi3_m VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u ; as xmn_pn_lo0a
xmn_pn_hi3b pn_hi3_m A2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u ; as xmn_pn_lo0a
xmp_pi_hi3 pre_hi3 pre_hi3_b VDD VDD sg13_lv_pmos w=2u l=0.35u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xmp_pi_lo0
xmn_pi_hi3 pre_hi3 pre_hi3_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; as xmn_pi_lo0
* ==== row drivers: per row r, NAND3(pre_lo[r mod 4], pre_hi[r div 4], phase) + inverter,
* once with WCLK into WWLr and once with RCLK into RWLr (the same sizes). The phase is on top
* of the N stack, nearest the output: it arrives last, the nodes below are already low. ====
* --- row 15: pre_lo3, pre_hi3 ---
xmp_wn15_c wwl15_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; phase P: lifts the driver gate (10-90% 0.17 ns at ss -40 C) on the phase fall, so the wordline falls < 150 ps
xmp_wn15_l wwl15_b pre_lo3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; address P: only holds the gate high on an unselected row while the phase is high
xmp_wn15_h wwl15_b pre_hi3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; address P: only holds the gate high on an unselected row while the phase is high
xmn_wn15_c wwl15_b WCLK wn15_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; stack of three: the driver gate falls 90-10% in 0.18 ns at ss -40 C; wider costs stack leakage and phase load
xmn_wn15_l wn15_m1 pre_lo3 wn15_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; stack of three: the driver gate falls 90-10% in 0.18 ns at ss -40 C; wider costs stack leakage and phase load
xmn_wn15_h wn15_m2 pre_hi3 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; stack of three: the driver gate falls 90-10% in 0.18 ns at ss -40 C; wider costs stack leakage and phase load
xmp_wd15 WWL15 wwl15_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; far-end rise 10-90% < 150 ps at ss -40 C into the row; L 0.3: best on/off ratio; off in standby, 32 of them set the leakage
xmn_wd15 WWL15 wwl15_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; far-end fall < 150 ps; on in standby, its gate leaks (~0.45 nA), so no wider
xmp_rn15_c rwl15_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn15_l rwl15_b pre_lo3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn15_h rwl15_b pre_hi3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn15_c rwl15_b RCLK rn15_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn15_l rn15_m1 pre_lo3 rn15_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn15_h rn15_m2 pre_hi3 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd15 RWL15 rwl15_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd15 RWL15 rwl15_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 14: pre_lo2, pre_hi3 ---
xmp_wn14_c wwl14_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn14_l wwl14_b pre_lo2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn14_h wwl14_b pre_hi3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn14_c wwl14_b WCLK wn14_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn14_l wn14_m1 pre_lo2 wn14_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn14_h wn14_m2 pre_hi3 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd14 WWL14 wwl14_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd14 WWL14 wwl14_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn14_c rwl14_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn14_l rwl14_b pre_lo2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn14_h rwl14_b pre_hi3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn14_c rwl14_b RCLK rn14_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn14_l rn14_m1 pre_lo2 rn14_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn14_h rn14_m2 pre_hi3 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd14 RWL14 rwl14_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd14 RWL14 rwl14_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 13: pre_lo1, pre_hi3 ---
xmp_wn13_c wwl13_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn13_l wwl13_b pre_lo1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn13_h wwl13_b pre_hi3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn13_c wwl13_b WCLK wn13_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn13_l wn13_m1 pre_lo1 wn13_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn13_h wn13_m2 pre_hi3 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd13 WWL13 wwl13_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd13 WWL13 wwl13_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn13_c rwl13_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn13_l rwl13_b pre_lo1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn13_h rwl13_b pre_hi3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn13_c rwl13_b RCLK rn13_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn13_l rn13_m1 pre_lo1 rn13_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn13_h rn13_m2 pre_hi3 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd13 RWL13 rwl13_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd13 RWL13 rwl13_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 12: pre_lo0, pre_hi3 ---
xmp_wn12_c wwl12_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn12_l wwl12_b pre_lo0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn12_h wwl12_b pre_hi3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn12_c wwl12_b WCLK wn12_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn12_l wn12_m1 pre_lo0 wn12_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn12_h wn12_m2 pre_hi3 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd12 WWL12 wwl12_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd12 WWL12 wwl12_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn12_c rwl12_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn12_l rwl12_b pre_lo0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn12_h rwl12_b pre_hi3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn12_c rwl12_b RCLK rn12_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn12_l rn12_m1 pre_lo0 rn12_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn12_h rn12_m2 pre_hi3 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd12 RWL12 rwl12_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd12 RWL12 rwl12_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 11: pre_lo3, pre_hi2 ---
xmp_wn11_c wwl11_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn11_l wwl11_b pre_lo3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn11_h wwl11_b pre_hi2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn11_c wwl11_b WCLK wn11_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn11_l wn11_m1 pre_lo3 wn11_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn11_h wn11_m2 pre_hi2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd11 WWL11 wwl11_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd11 WWL11 wwl11_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn11_c rwl11_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn11_l rwl11_b pre_lo3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn11_h rwl11_b pre_hi2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn11_c rwl11_b RCLK rn11_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn11_l rn11_m1 pre_lo3 rn11_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn11_h rn11_m2 pre_hi2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd11 RWL11 rwl11_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd11 RWL11 rwl11_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 10: pre_lo2, pre_hi2 ---
xmp_wn10_c wwl10_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn10_l wwl10_b pre_lo2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn10_h wwl10_b pre_hi2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn10_c wwl10_b WCLK wn10_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn10_l wn10_m1 pre_lo2 wn10_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn10_h wn10_m2 pre_hi2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd10 WWL10 wwl10_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd10 WWL10 wwl10_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn10_c rwl10_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn10_l rwl10_b pre_lo2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn10_h rwl10_b pre_hi2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn10_c rwl10_b RCLK rn10_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn10_l rn10_m1 pre_lo2 rn10_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn10_h rn10_m2 pre_hi2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd10 RWL10 rwl10_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd10 RWL10 rwl10_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 9: pre_lo1, pre_hi2 ---
xmp_wn9_c wwl9_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn9_l wwl9_b pre_lo1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn9_h wwl9_b pre_hi2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn9_c wwl9_b WCLK wn9_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn9_l wn9_m1 pre_lo1 wn9_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn9_h wn9_m2 pre_hi2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd9 WWL9 wwl9_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd9 WWL9 wwl9_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn9_c rwl9_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn9_l rwl9_b pre_lo1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn9_h rwl9_b pre_hi2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn9_c rwl9_b RCLK rn9_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn9_l rn9_m1 pre_lo1 rn9_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn9_h rn9_m2 pre_hi2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd9 RWL9 rwl9_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd9 RWL9 rwl9_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 8: pre_lo0, pre_hi2 ---
xmp_wn8_c wwl8_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn8_l wwl8_b pre_lo0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn8_h wwl8_b pre_hi2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn8_c wwl8_b WCLK wn8_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn8_l wn8_m1 pre_lo0 wn8_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn8_h wn8_m2 pre_hi2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd8 WWL8 wwl8_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd8 WWL8 wwl8_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn8_c rwl8_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn8_l rwl8_b pre_lo0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn8_h rwl8_b pre_hi2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn8_c rwl8_b RCLK rn8_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn8_l rn8_m1 pre_lo0 rn8_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn8_h rn8_m2 pre_hi2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd8 RWL8 rwl8_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd8 RWL8 rwl8_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 7: pre_lo3, pre_hi1 ---
xmp_wn7_c wwl7_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn7_l wwl7_b pre_lo3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn7_h wwl7_b pre_hi1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn7_c wwl7_b WCLK wn7_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn7_l wn7_m1 pre_lo3 wn7_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn7_h wn7_m2 pre_hi1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd7 WWL7 wwl7_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd7 WWL7 wwl7_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn7_c rwl7_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn7_l rwl7_b pre_lo3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn7_h rwl7_b pre_hi1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn7_c rwl7_b RCLK rn7_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn7_l rn7_m1 pre_lo3 rn7_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn7_h rn7_m2 pre_hi1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd7 RWL7 rwl7_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd7 RWL7 rwl7_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 6: pre_lo2, pre_hi1 ---
xmp_wn6_c wwl6_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn6_l wwl6_b pre_lo2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn6_h wwl6_b pre_hi1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn6_c wwl6_b WCLK wn6_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn6_l wn6_m1 pre_lo2 wn6_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn6_h wn6_m2 pre_hi1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd6 WWL6 wwl6_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd6 WWL6 wwl6_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn6_c rwl6_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn6_l rwl6_b pre_lo2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn6_h rwl6_b pre_hi1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn6_c rwl6_b RCLK rn6_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn6_l rn6_m1 pre_lo2 rn6_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn6_h rn6_m2 pre_hi1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd6 RWL6 rwl6_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd6 RWL6 rwl6_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 5: pre_lo1, pre_hi1 ---
xmp_wn5_c wwl5_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn5_l wwl5_b pre_lo1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn5_h wwl5_b pre_hi1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn5_c wwl5_b WCLK wn5_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn5_l wn5_m1 pre_lo1 wn5_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn5_h wn5_m2 pre_hi1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd5 WWL5 wwl5_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd5 WWL5 wwl5_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn5_c rwl5_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn5_l rwl5_b pre_lo1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn5_h rwl5_b pre_hi1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn5_c rwl5_b RCLK rn5_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn5_l rn5_m1 pre_lo1 rn5_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn5_h rn5_m2 pre_hi1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd5 RWL5 rwl5_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd5 RWL5 rwl5_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 4: pre_lo0, pre_hi1 ---
xmp_wn4_c wwl4_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn4_l wwl4_b pre_lo0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn4_h wwl4_b pre_hi1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn4_c wwl4_b WCLK wn4_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn4_l wn4_m1 pre_lo0 wn4_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn4_h wn4_m2 pre_hi1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd4 WWL4 wwl4_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd4 WWL4 wwl4_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn4_c rwl4_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn4_l rwl4_b pre_lo0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn4_h rwl4_b pre_hi1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn4_c rwl4_b RCLK rn4_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn4_l rn4_m1 pre_lo0 rn4_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn4_h rn4_m2 pre_hi1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd4 RWL4 rwl4_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd4 RWL4 rwl4_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 3: pre_lo3, pre_hi0 ---
xmp_wn3_c wwl3_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn3_l wwl3_b pre_lo3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn3_h wwl3_b pre_hi0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn3_c wwl3_b WCLK wn3_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn3_l wn3_m1 pre_lo3 wn3_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn3_h wn3_m2 pre_hi0 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd3 WWL3 wwl3_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd3 WWL3 wwl3_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn3_c rwl3_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn3_l rwl3_b pre_lo3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn3_h rwl3_b pre_hi0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn3_c rwl3_b RCLK rn3_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn3_l rn3_m1 pre_lo3 rn3_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn3_h rn3_m2 pre_hi0 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd3 RWL3 rwl3_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd3 RWL3 rwl3_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 2: pre_lo2, pre_hi0 ---
xmp_wn2_c wwl2_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn2_l wwl2_b pre_lo2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn2_h wwl2_b pre_hi0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn2_c wwl2_b WCLK wn2_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn2_l wn2_m1 pre_lo2 wn2_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn2_h wn2_m2 pre_hi0 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd2 WWL2 wwl2_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd2 WWL2 wwl2_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn2_c rwl2_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn2_l rwl2_b pre_lo2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn2_h rwl2_b pre_hi0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn2_c rwl2_b RCLK rn2_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn2_l rn2_m1 pre_lo2 rn2_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn2_h rn2_m2 pre_hi0 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd2 RWL2 rwl2_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd2 RWL2 rwl2_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 1: pre_lo1, pre_hi0 ---
xmp_wn1_c wwl1_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn1_l wwl1_b pre_lo1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn1_h wwl1_b pre_hi0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn1_c wwl1_b WCLK wn1_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn1_l wn1_m1 pre_lo1 wn1_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn1_h wn1_m2 pre_hi0 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd1 WWL1 wwl1_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd1 WWL1 wwl1_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn1_c rwl1_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn1_l rwl1_b pre_lo1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn1_h rwl1_b pre_hi0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn1_c rwl1_b RCLK rn1_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn1_l rn1_m1 pre_lo1 rn1_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn1_h rn1_m2 pre_hi0 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd1 RWL1 rwl1_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd1 RWL1 rwl1_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* --- row 0: pre_lo0, pre_hi0 ---
xmp_wn0_c wwl0_b WCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as row 15
xmp_wn0_l wwl0_b pre_lo0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmp_wn0_h wwl0_b pre_hi0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as row 15
xmn_wn0_c wwl0_b WCLK wn0_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as row 15
xmn_wn0_l wn0_m1 pre_lo0 wn0_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as row 15
xmn_wn0_h wn0_m2 pre_hi0 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as row 15
xmp_wd0 WWL0 wwl0_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as row 15
xmn_wd0 WWL0 wwl0_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as row 15
xmp_rn0_c rwl0_b RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; as the WWL driver of row 15
xmp_rn0_l rwl0_b pre_lo0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmp_rn0_h rwl0_b pre_hi0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the WWL driver of row 15
xmn_rn0_c rwl0_b RCLK rn0_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; as the WWL driver of row 15
xmn_rn0_l rn0_m1 pre_lo0 rn0_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; as the WWL driver of row 15
xmn_rn0_h rn0_m2 pre_hi0 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; as the WWL driver of row 15
xmp_rd0 RWL0 rwl0_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; as the WWL driver of row 15
xmn_rd0 RWL0 rwl0_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; as the WWL driver of row 15
* ==== estimated wire loads (this block owns the pre lines; WCLK/RCLK and A wires are counted
* in jerram_ctrl, the wordlines in jerram_array) ====
cw_pre_lo0 pre_lo0 VSS 8.3f ; 16 rows x 2.6 um = 41.6 um along the decoder at 0.2 fF/um
cw_pre_lo1 pre_lo1 VSS 8.3f ; 16 rows x 2.6 um = 41.6 um along the decoder at 0.2 fF/um
cw_pre_lo2 pre_lo2 VSS 8.3f ; 16 rows x 2.6 um = 41.6 um along the decoder at 0.2 fF/um
cw_pre_lo3 pre_lo3 VSS 8.3f ; 16 rows x 2.6 um = 41.6 um along the decoder at 0.2 fF/um
cw_pre_hi0 pre_hi0 VSS 8.3f ; 16 rows x 2.6 um = 41.6 um along the decoder at 0.2 fF/um
cw_pre_hi1 pre_hi1 VSS 8.3f ; 16 rows x 2.6 um = 41.6 um along the decoder at 0.2 fF/um
cw_pre_hi2 pre_hi2 VSS 8.3f ; 16 rows x 2.6 um = 41.6 um along the decoder at 0.2 fF/um
cw_pre_hi3 pre_hi3 VSS 8.3f ; 16 rows x 2.6 um = 41.6 um along the decoder at 0.2 fF/um
.ends jerram_rowdec
