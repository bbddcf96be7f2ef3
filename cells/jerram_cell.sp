* jerram_cell: ten-transistor read-decoupled SRAM cell.
*   6T core (cross-coupled Q/QB) written through an upsized NMOS access pair on WWL
*   from WBL/WBLB; a 4T stacked read buffer under RWL drives the single-ended RBL, so
*   Q and QB drive gates only and a read can never disturb the stored bit.
*   Read: RBL precharged high; QB = 1 (Q = 0) discharges RBL through MRA and MRD;
*   QB = 0 leaves RBL high. Unselected (RWL = 0) with QB = 0: MRP and MRQ hold X at
*   VDD, so MRA sees no drain-source voltage and the cell leaks nothing into RBL.
*   Ports: WWL RWL WBL WBLB RBL VDD VSS.
*   Sized for: hold SNM and write margin >= 150 mV at mean - 3 sigma (1.08 V, all
*   corners), RBL trip within 0.9 ns at ss -40 C for a -3 sigma cell on a 16-cell RBL,
*   and ~3 nA leakage a cell at ff 1.32 V 85 C (lv N leaks least at L = 0.13 um, lv P
*   less at longer L; see the leakage note in notes/).
*   Figures (schematic; mismatch: 30 fixed-seed samples at each corner and temperature):
*   hold SNM at 1.08 V, worst ff 85 C: mean 390 mV, sigma 8.2 mV, mean - 3 sigma 365 mV
*   (bench hold_snm); write margin, worst sf -40 C 1.08 V: mean 292 mV, sigma 16.5 mV,
*   mean - 3 sigma 243 mV (bench write_margin). Leakage at ff 1.32 V 85 C, WWL = RWL = 0,
*   bitlines at VDD, from a 200 ns transient: 2.73 nA with Q = 0 (0.69 nA of it into RBL),
*   2.24 nA with Q = 1; mismatch means 3.0 and 2.4 nA. Read current at ss -40 C 1.08 V,
*   RBL at VDD: 43.4 uA, about 37 uA at -3 sigma (100 samples); 116 uA at ff 85 C.
*   Write access over pull-up saturation current: 3.2 at sf -40 C, the least.
*   (Leakage, read and device currents: one-cell decks outside the benches.)
*   Junctions: ends of a diffusion 0.34 um long; a diffusion shared by two devices
*   (Q, QB, X, the read-buffer P midpoint) is split, 0.19 um to each side.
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
