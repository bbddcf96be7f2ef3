* jerram_tmux: test-mode input multiplexer, 22 two-to-one muxes ahead of the latches
.subckt jerram_tmux_bit F T TE TE_B M VDD VSS
* one mux bit; the two select phases come from the shared buffers in jerram_tmux
xmp_nf  nf  F    VDD VDD sg13_lv_pmos w=0.15u l=0.18u ad=0.051p as=0.051p pd=0.98u ps=0.98u    ; long P: a third of the leakage of L 0.13
xmp_nfs nf  TE_B VDD VDD sg13_lv_pmos w=0.15u l=0.18u ad=0.051p as=0.051p pd=0.98u ps=0.98u    ; as xmp_nf
xmn_nf  nf  F    nf_m VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u   ; two in series: 2x width for the stack
xmn_nfs nf_m TE_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u   ; as xmn_nf
xmp_nt  nt  T    VDD VDD sg13_lv_pmos w=0.15u l=0.18u ad=0.051p as=0.051p pd=0.98u ps=0.98u    ; test side, same as the functional side
xmp_nts nt  TE   VDD VDD sg13_lv_pmos w=0.15u l=0.18u ad=0.051p as=0.051p pd=0.98u ps=0.98u    ; as xmp_nt
xmn_nt  nt  T    nt_m VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u   ; stack
xmn_nts nt_m TE  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u    ; stack
xmp_m1  M   nf   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; output NAND: drives the latch input and ~20 um of wire
xmp_m2  M   nt   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; as xmp_m1
xmn_m1  M   nf   m_m VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.0855p pd=1.58u ps=0.83u  ; stack, 1.5x for the fall
xmn_m2  m_m nt   VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.0855p as=0.153p pd=0.83u ps=1.58u  ; stack
.ends jerram_tmux_bit

.subckt jerram_tmux TEST_EN CEN WEN A3 A2 A1 A0 DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9
+ DIN8 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 TCEN TWEN TA3 TA2 TA1 TA0 TD15 TD14 TD13
+ TD12 TD11 TD10 TD9 TD8 TD7 TD6 TD5 TD4 TD3 TD2 TD1 TD0 MCEN MWEN MA3 MA2 MA1 MA0 MD15
+ MD14 MD13 MD12 MD11 MD10 MD9 MD8 MD7 MD6 MD5 MD4 MD3 MD2 MD1 MD0 VDD VSS
* select buffers: each phase drives 22 mux gates (0.45 um of gate each) and ~136 um of wire, ~37 fF
xmp_teb te_b TEST_EN VDD VDD sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; 37 fF in ~100 ps; the pin sees 1.2 um of gate
xmn_teb te_b TEST_EN VSS VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; P/N 2:1
xmp_te  te   te_b    VDD VDD sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; as xmp_teb
xmn_te  te   te_b    VSS VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; P/N 2:1
xmux_mcen CEN TCEN te te_b MCEN VDD VSS jerram_tmux_bit
xmux_mwen WEN TWEN te te_b MWEN VDD VSS jerram_tmux_bit
xmux_ma3 A3 TA3 te te_b MA3 VDD VSS jerram_tmux_bit
xmux_ma2 A2 TA2 te te_b MA2 VDD VSS jerram_tmux_bit
xmux_ma1 A1 TA1 te te_b MA1 VDD VSS jerram_tmux_bit
xmux_ma0 A0 TA0 te te_b MA0 VDD VSS jerram_tmux_bit
xmux_md15 DIN15 TD15 te te_b MD15 VDD VSS jerram_tmux_bit
xmux_md14 DIN14 TD14 te te_b MD14 VDD VSS jerram_tmux_bit
xmux_md13 DIN13 TD13 te te_b MD13 VDD VSS jerram_tmux_bit
xmux_md12 DIN12 TD12 te te_b MD12 VDD VSS jerram_tmux_bit
xmux_md11 DIN11 TD11 te te_b MD11 VDD VSS jerram_tmux_bit
xmux_md10 DIN10 TD10 te te_b MD10 VDD VSS jerram_tmux_bit
xmux_md9 DIN9 TD9 te te_b MD9 VDD VSS jerram_tmux_bit
xmux_md8 DIN8 TD8 te te_b MD8 VDD VSS jerram_tmux_bit
xmux_md7 DIN7 TD7 te te_b MD7 VDD VSS jerram_tmux_bit
xmux_md6 DIN6 TD6 te te_b MD6 VDD VSS jerram_tmux_bit
xmux_md5 DIN5 TD5 te te_b MD5 VDD VSS jerram_tmux_bit
xmux_md4 DIN4 TD4 te te_b MD4 VDD VSS jerram_tmux_bit
xmux_md3 DIN3 TD3 te te_b MD3 VDD VSS jerram_tmux_bit
xmux_md2 DIN2 TD2 te te_b MD2 VDD VSS jerram_tmux_bit
xmux_md1 DIN1 TD1 te te_b MD1 VDD VSS jerram_tmux_bit
xmux_md0 DIN0 TD0 te te_b MD0 VDD VSS jerram_tmux_bit
* estimated wire loads: select lines along the input edge at 0.20 fF/um, 16 data bits x 6.9 um and the six control and address bits
cw_te   te   VSS 27f   ; 136 um
cw_teb  te_b VSS 27f   ; 136 um
.ends jerram_tmux
