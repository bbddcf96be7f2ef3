* jerram_ctrl: clock buffer, input latches and the read and write sequence
.subckt jerram_ctrl CLK MCEN MWEN MA3 MA2 MA1 MA0 MD15 MD14 MD13 MD12 MD11 MD10 MD9 MD8
+ MD7 MD6 MD5 MD4 MD3 MD2 MD1 MD0 DONE AL3 AL2 AL1 AL0 DL15 DL14 DL13 DL12 DL11 DL10 DL9
+ DL8 DL7 DL6 DL5 DL4 DL3 DL2 DL1 DL0 WCLK RCLK PRE_B WE SAE VDD VSS

* clock buffer
xmp_ckn clk_n CLK  VDD VDD sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; pin load kept small (CLK through 200 ohm)
xmn_ckn clk_n CLK  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; P/N 2:1 for equal edges
xmp_ck  ck   clk_n VDD VDD sg13_lv_pmos w=1.60u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; 44 latch gates, the decoder replica + ~30 fF of wire
xmn_ck  ck   clk_n VSS VSS sg13_lv_nmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; P/N 2:1
xmp_ckb ck_b  ck VDD VDD sg13_lv_pmos w=1.60u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; ck_b: 44 latch gates, the END reset, ~30 fF of wire
xmn_ckb ck_b  ck VSS VSS sg13_lv_nmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; P/N 2:1

* input latches
xlcen MCEN ck ck_b cen_l lcen_b VDD VSS jerram_latch
xlwen MWEN ck ck_b rd lwen_b VDD VSS jerram_latch
xla3 MA3 ck ck_b AL3 la3_b VDD VSS jerram_latch
xla2 MA2 ck ck_b AL2 la2_b VDD VSS jerram_latch
xla1 MA1 ck ck_b AL1 la1_b VDD VSS jerram_latch
xla0 MA0 ck ck_b AL0 la0_b VDD VSS jerram_latch
xld15 MD15 ck ck_b DL15 ld15_b VDD VSS jerram_latch
xld14 MD14 ck ck_b DL14 ld14_b VDD VSS jerram_latch
xld13 MD13 ck ck_b DL13 ld13_b VDD VSS jerram_latch
xld12 MD12 ck ck_b DL12 ld12_b VDD VSS jerram_latch
xld11 MD11 ck ck_b DL11 ld11_b VDD VSS jerram_latch
xld10 MD10 ck ck_b DL10 ld10_b VDD VSS jerram_latch
xld9 MD9 ck ck_b DL9 ld9_b VDD VSS jerram_latch
xld8 MD8 ck ck_b DL8 ld8_b VDD VSS jerram_latch
xld7 MD7 ck ck_b DL7 ld7_b VDD VSS jerram_latch
xld6 MD6 ck ck_b DL6 ld6_b VDD VSS jerram_latch
xld5 MD5 ck ck_b DL5 ld5_b VDD VSS jerram_latch
xld4 MD4 ck ck_b DL4 ld4_b VDD VSS jerram_latch
xld3 MD3 ck ck_b DL3 ld3_b VDD VSS jerram_latch
xld2 MD2 ck ck_b DL2 ld2_b VDD VSS jerram_latch
xld1 MD1 ck ck_b DL1 ld1_b VDD VSS jerram_latch
xld0 MD0 ck ck_b DL0 ld0_b VDD VSS jerram_latch

* ICLK = CLK and not CEN_l and not END
xmp_iclka iclk_n ck VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; three inputs; N 1.5x for the stack
xmp_iclkb iclk_n lcen_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_iclkc iclk_n end_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_iclka iclk_n ck iclk_m1 VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.0855p pd=1.58u ps=0.83u
xmn_iclkb iclk_m1 lcen_b iclk_m2 VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.0855p as=0.153p pd=0.83u ps=1.58u
xmn_iclkc iclk_m2 end_b VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.0855p as=0.153p pd=0.83u ps=1.58u
xmp_iclk iclk iclk_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; drives the RCLK and WCLK NANDs (3.1 um of gate each), the act NOR and the delay chain
xmn_iclk iclk iclk_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_rdb wr rd VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; write = not read, buffered so the WEN latch node carries one gate
xmn_rdb wr rd VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* decoder replica
* An address that changes at the setup edge reaches the latches' outputs about when CLK
* reaches ck. From ck, a copy of the decoder's slowest address path (an address inverter,
* a predecoder with one input switching, and a pre line's load) lowers its line as an old
* row's pre line falls. RCLK and WCLK wait for it, so no phase reaches a row whose line is
* still up.
xmp_repa rep_a ck VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as the decoder's address inverter
xmn_repa rep_a ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as the decoder's address inverter
xcrep_a rep_a VSS cap_cmim w=3.1u l=3.1u                                                     ; ~14 fF: the drawn complement run, 9.7 fF, with its 4.4 fF to the true run counted twice
xrep_pre VDD rep_a rep_line VDD VSS jerram_predec                                           ; input A held high: one PMOS lifts the NAND, as for a one-bit change
xcrep_line rep_line VSS cap_cmim w=4.8u l=4.8u                                               ; ~35 fF: the heaviest drawn pre line's wire (pre_hi3, extracted)
xmn_repg VSS rep_line VSS VSS sg13_lv_nmos w=11.2u l=0.13u ng=8 ; the gates of the eight NAND3 N that a pre line drives, 1.4 um each
xmp_repg VDD rep_line VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=8 ; and of their 0.3 um P
xmp_rdy rdy rep_line VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; ready: the two phase NANDs' 6 um of gate
xmn_rdy rdy rep_line VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; P/N 2:1

* read and write phases
* ready sits at the top of each N stack, next to the output: it arrives last. ICLK's fall
* still ends each phase at once.
xmp_rclka rclk_n iclk VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; three-input NAND into the 4.0/2.0 RCLK driver, N stack 3x
xmp_rclkb rclk_n rd VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_rclkc rclk_n rdy VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_rclkc rclk_n rdy rclk_m1 VSS sg13_lv_nmos w=2.1u l=0.13u ad=0.714p as=0.399p pd=4.88u ps=2.48u
xmn_rclka rclk_m1 iclk rclk_m2 VSS sg13_lv_nmos w=2.1u l=0.13u ad=0.399p as=0.399p pd=2.48u ps=2.48u
xmn_rclkb rclk_m2 rd VSS VSS sg13_lv_nmos w=2.1u l=0.13u ad=0.399p as=0.714p pd=2.48u ps=4.88u
xmp_rclk RCLK rclk_n VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 16 row NAND3 phase gates + the replica's copy + 168 um of wire
xmn_rclk RCLK rclk_n VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_wclka wclk_n iclk VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; three-input NAND into the 3.0/1.5 WCLK driver, N stack 3x
xmp_wclkb wclk_n wr VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_wclkc wclk_n rdy VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_wclkc wclk_n rdy wclk_m1 VSS sg13_lv_nmos w=2.1u l=0.13u ad=0.714p as=0.399p pd=4.88u ps=2.48u
xmn_wclka wclk_m1 iclk wclk_m2 VSS sg13_lv_nmos w=2.1u l=0.13u ad=0.399p as=0.399p pd=2.48u ps=2.48u
xmn_wclkb wclk_m2 wr VSS VSS sg13_lv_nmos w=2.1u l=0.13u ad=0.399p as=0.714p pd=2.48u ps=4.88u
xmp_wclk WCLK wclk_n VDD VDD sg13_lv_pmos w=3.0u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 16 row NAND3 phase gates + the write timer + 52 um of wire
xmn_wclk WCLK wclk_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* ICLK delayed
* Eight stages cover the phase driver, the decoder and the wordline's fall at the far end
* of the row, so WE and PRE_B let go only once the far end is down.
xd_a1 iclk dly_a1 VDD VSS jerram_dly
xd_a2 dly_a1 dly_a2 VDD VSS jerram_dly
xd_a3 dly_a2 dly_a3 VDD VSS jerram_dly
xd_a4 dly_a3 dly_a4 VDD VSS jerram_dly
xd_a5 dly_a4 dly_a5 VDD VSS jerram_dly
xd_a6 dly_a5 dly_a6 VDD VSS jerram_dly
xd_a7 dly_a6 dly_a7 VDD VSS jerram_dly
xd_a8 dly_a7 iclk_d VDD VSS jerram_dly

* act = ICLK or ICLK delayed
xmp_acta act_m iclk VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.228p as=0.408p pd=1.58u ps=3.08u ; act_b = NOR(iclk, iclk_d); series P 2x; drives the PRE_B NAND and the WE NOR
xmp_actb act_b iclk_d act_m VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.228p pd=3.08u ps=1.58u
xmn_acta act_b iclk VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_actb act_b iclk_d VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* PRE_B = act or WE
* Precharge returns only once the write drivers have let go, to avoid a crowbar through them.
xmp_preb  PRE_B act_b VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u ; 17 columns x 3 precharge gates and 117 um of wire, ~70 fF: precharge off before RWL rises
xmp_prebw PRE_B we_l  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; holds precharge off while WE is on (it only ever holds, never races)
xmn_preba PRE_B act_b pre_m VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.456p pd=5.48u ps=2.78u ; stack of two: 2x the inverter's N
xmn_prebw pre_m we_l  VSS   VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.456p as=0.816p pd=2.78u ps=5.48u ; as xmn_preba
xmp_wel we_l WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; not WE, sensed at the WE line itself
xmn_wel we_l WE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; strong N: we_l falls fast as WE rises

* WE = write and act
xmp_wea we_s rd VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u ; we_a = NOR(rd, act_b) = write and act; series P 2x
xmp_web we_a act_b we_s VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
xmn_wea we_a rd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_web we_a act_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_we1 we_ab we_a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; buffer stage, fan-out ~3 into the last stage
xmn_we1 we_ab we_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_we2 WE we_ab VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 16 write drivers x 2 stack gates and 110 um of wire, ~44 fF
xmn_we2 WE we_ab VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* write timer: 3x the flip time of a -3 sigma cell at ss and sf -40 C
xd_w1 WCLK dly_w1 VDD VSS jerram_dly
xd_w2 dly_w1 dly_w2 VDD VSS jerram_dly
xd_w3 dly_w2 dly_w3 VDD VSS jerram_dly
xd_w4 dly_w3 dly_w4 VDD VSS jerram_dly
xd_w5 dly_w4 dly_w5 VDD VSS jerram_dly
xd_w6 dly_w5 dly_w6 VDD VSS jerram_dly
xd_w7 dly_w6 dly_w7 VDD VSS jerram_dly
xd_w8 dly_w7 dly_w8 VDD VSS jerram_dly
xd_w9 dly_w8 dly_w9 VDD VSS jerram_dly
xd_w10 dly_w9 dly_w10 VDD VSS jerram_dly
xd_w11 dly_w10 dly_w11 VDD VSS jerram_dly
xd_w12 dly_w11 dly_w12 VDD VSS jerram_dly
xd_w13 dly_w12 dly_w13 VDD VSS jerram_dly
xd_w14 dly_w13 dly_w14 VDD VSS jerram_dly
xd_w15 dly_w14 dly_w15 VDD VSS jerram_dly
xd_w16 dly_w15 wt VDD VSS jerram_dly

* SAE pulse from DONE, reads only
xd_s1 DONE dly_s1 VDD VSS jerram_dly
xd_s2 dly_s1 dly_s2 VDD VSS jerram_dly
xd_s3 dly_s2 dly_s3 VDD VSS jerram_dly
xd_s4 dly_s3 dly_s4 VDD VSS jerram_dly
xd_s5 dly_s4 done_db VDD VSS jerram_dly
xmp_saea sae_n DONE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; DONE and read and not DONE-delayed; drives the SAE buffer's 7 um of gate
xmp_saeb sae_n rd VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp_saec sae_n done_db VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_saea sae_n DONE sae_m1 VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.342p pd=4.28u ps=2.18u
xmn_saeb sae_m1 rd sae_m2 VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.342p as=0.342p pd=2.18u ps=2.18u
xmn_saec sae_m2 done_db VSS VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.342p as=0.612p pd=2.18u ps=4.28u
xmp_sae SAE sae_n VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=2 ad=0.912p as=1.632p pd=5.56u ps=10.48u ; about 70 fF: the drawn columns' SAE runs and latch gates; full swing within the fixed pulse
xmn_sae SAE sae_n VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.32u ; ends the pulse: the latch closes on this edge
xmp_dd1 done_d1 done_db VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; after SAE falls: END waits 3 more stages
xmn_dd1 done_d1 done_db VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmp_dd2 done_d2n done_d1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min size
xmn_dd2 done_d2n done_d1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmp_dd3 done_d2 done_d2n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min size
xmn_dd3 done_d2 done_d2n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* END latch
* END is set only while CLK is high and is reset while CLK is low, so with CLK low no
* wordline can rise, whatever the state at power-up.
xmp_endra x_r done_d2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min size
xmp_endrb x_r rd VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_endra x_r done_d2 endr_m VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u
xmn_endrb endr_m rd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u
xmp_endwa x_w wt VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min size
xmp_endwb x_w wr VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_endwa x_w wt endw_m VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u
xmn_endwb endw_m wr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u
xmp_endanya e_any x_r VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; OR of the two
xmp_endanyb e_any x_w VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_endanya e_any x_r endany_m VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u
xmn_endanyb endany_m x_w VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u
xmp_endcka e_set_b e_any VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; gated by CLK: no set while CLK is low
xmp_endckb e_set_b ck VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_endcka e_set_b e_any endck_m VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u
xmn_endckb endck_m ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u
xmp_endset e_set e_set_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min size
xmn_endset e_set e_set_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmp_endqa endq_m ck_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u ; SR latch, reset (CLK low) wins
xmp_endqb end_q end_qb endq_m VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u
xmn_endqa end_q ck_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmn_endqb end_q end_qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmp_endqba endqb_m e_set VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u ; SR latch
xmp_endqbb end_qb end_q endqb_m VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u
xmn_endqba end_qb e_set VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmn_endqbb end_qb end_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmp_endb end_b end_q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; not END into ICLK
xmn_endb end_b end_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* wire loads
cw_pre_b PRE_B VSS 5f     ; ~25 um across the decoder's foot to the first column (the drawn columns carry their own run)
cw_we    WE    VSS 5f     ; ~25 um, as PRE_B
cw_sae   SAE   VSS 5f     ; ~25 um, as PRE_B
cw_rclk  RCLK  VSS 25f    ; ~10 um to the decoder's foot plus ~115 um to the replica driver (the drawn decoder carries its own run)
cw_wclk  WCLK  VSS 2f     ; ~10 um to the decoder's foot
cw_al3   AL3   VSS 4f     ; ~20 um to the predecoders
cw_al2   AL2   VSS 4f     ; ~20 um
cw_al1   AL1   VSS 4f     ; ~20 um
cw_al0   AL0   VSS 4f     ; ~20 um
cw_done  DONE  VSS 23f    ; ~115 um from the replica periphery
.ends jerram_ctrl

