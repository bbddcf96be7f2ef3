* jerram_cell: ten-transistor read-decoupled SRAM cell
* Shared diffusions (Q, QB, X and the read buffer's P midpoint) are split, 0.19 um to
* each side, so the junction capacitance is not counted twice.
.subckt jerram_cell WWL RWL WBL WBLB RBL VDD VSS
* --- storage core ---------------------------------------------------------------
xmpu_q  Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u ad=0.0285p as=0.051p pd=0.68u ps=0.98u  ; weak pull-up: write margin; long L halves P leakage
xmpu_qb QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.20u ad=0.0285p as=0.051p pd=0.68u ps=0.98u  ; mirror of xmpu_q
xmpd_q  Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u   ; pull-down 2x pull-up width: hold SNM; min L leaks least for lv N
xmpd_qb QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u   ; mirror of xmpd_q
* --- write access (upsized: no read goes through it, so no read-stability bound) ---
xmwa_q  WBL  WWL Q  VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u ; >= 2.5x the pull-up's current: write margin
xmwa_qb WBLB WWL QB VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u ; mirror of xmwa_q
* --- read buffer (stacked, decoupled) ---------------------------------------------
xmra RBL RWL X  VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.068p as=0.076p pd=1.08u ps=0.78u      ; read access: RBL budget (0.9 ns at ss -40 C, -3 sigma); drain shared with the next row's cell
xmrd X   QB  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.076p as=0.136p pd=0.78u ps=1.48u     ; read driver, same width as xmra: stack current
xmrp xp  QB  VDD VDD sg13_lv_pmos w=0.15u l=0.20u ad=0.0285p as=0.051p pd=0.68u ps=0.98u    ; holds X at VDD when unselected with QB = 0; long L: leakage
xmrq X   RWL xp  VDD sg13_lv_pmos w=0.15u l=0.20u ad=0.0285p as=0.0285p pd=0.68u ps=0.68u   ; opens the pull-up of X on read, so X sees no fight
.ends jerram_cell
