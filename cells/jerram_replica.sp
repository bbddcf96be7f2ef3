* jerram_replica: the replica column's periphery; it times the read sense.
*   Its 16 cells are the 17th column of jerram_array (k = 2 of them hard-wired to
*   discharge RBL_REP, 14 storing the non-discharging value). On a read, RCLK fires the
*   replica RWL driver, an exact copy of a row decoder's NAND3 and RWL inverter (the two
*   address inputs tied high), into RWL_REP, which in the array runs the full row and then
*   up the replica column, so it arrives no earlier than the far end of a real row. The two
*   cells pull RBL_REP down against the same precharge and keeper as a data column; the
*   detector is an instance of jerram_sense itself (the data sense inverter, same size and
*   trip, so a supply step moves both trips alike), and DONE is its SO through two
*   inverters.
*   Margin comes only from k and the added load: DONE must come after a -3 sigma data
*   cell's RBL crossed its trip, by >= 20% of that RBL phase, measured from DONE (not
*   from SAE's fall): margin_pct = (t_DONE - t_trip) / (t_trip - t_RWL) >= 20 at mean -
*   3 sigma, sf/ss -40 C, 1.08 V less 60 mV; the margin to SAE's fall is a second
*   figure. With k = 2: t_rep = C_rep / (2 I) against C_rbl / (0.85 I) for a -3 sigma
*   cell, times 1.2, so C_rep >= 2.8 C_rbl; the added load is the kit's MIM capacitor.
*   Ports: RCLK PRE_B RWL_REP RBL_REP DONE VDD VSS.
*   Sized at: ss 1.08 V -40 C from the cell's read current (43.4 uA nominal, about 37 uA
*   at -3 sigma, one-cell scratch bench) and a data RBL of about 20 fF: C_add = 36 fF
*   makes C_rep about 2.8 C_rbl, at the rule's edge by this estimate (t_rep / t_data
*   about 1.4 nominal). First cut: the mismatch row that holds the 20% rule
*   (read_margin) is not built yet, and C_add is to be set by it.
.subckt jerram_replica RCLK PRE_B RWL_REP RBL_REP DONE VDD VSS
* ---- replica RWL driver: an exact copy of jerram_rowdec's RWL NAND3 + inverter ----
xmp_rn_c rwl_n RCLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u   ; copy of the row NAND3's phase P
xmp_rn_l rwl_n VDD  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; copy; pre_lo input tied high (off), its drain load kept
xmp_rn_h rwl_n VDD  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; copy; pre_hi input tied high
xmn_rn_c rwl_n RCLK rn_m1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.266p pd=3.48u ps=1.78u ; copy of the row NAND3's stack (phase at the top)
xmn_rn_l rn_m1 VDD  rn_m2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.266p pd=1.78u ps=1.78u ; copy; gate tied high
xmn_rn_h rn_m2 VDD  VSS   VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.266p as=0.476p pd=1.78u ps=3.48u ; copy; gate tied high
xmp_rd   RWL_REP rwl_n VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; copy of the row's RWL driver P
xmn_rd   RWL_REP rwl_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; copy of the row's RWL driver N
* ---- precharge and keeper: the data column's own block ----
xpre  PRE_B RBL_REP VDD VDD so_rep VDD VSS jerram_pre                     ; same block as a data column; its write-bitline devices idle (both ends at VDD)
* ---- detector: the data sense itself (latch closed, DOUT unused) ----
xdet  RBL_REP VSS VDD so_rep dout_nc VDD VSS jerram_sense                  ; exact copy of the data sense inverter: same trip, same VDD tracking
* ---- DONE buffer: two inverters; DONE drives the control's SAE gate and delay line ----
xmp_d1 done_n so_rep VDD VDD sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; small: SO's load stays close to a data column's
xmn_d1 done_n so_rep VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; P/N 2:1
xmp_d2 DONE done_n VDD VDD sg13_lv_pmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; SAE NAND3, five delay stages and ~70 um of wire, ~15 fF
xmn_d2 DONE done_n VSS VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u     ; P/N 2:1
* ---- added replica load: the kit's MIM capacitor ----
xcadd RBL_REP VSS cap_cmim w=4.8u l=4.8u                                   ; ~36 fF (1.5 fF/um2): about 3x a data RBL, for the 20% rule with k = 2
.ends jerram_replica
