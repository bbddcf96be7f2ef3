* jerram_pre: column precharge of RBL, WBL and WBLB, and the RBL keeper.
*   PRE_B low: three PMOS pull RBL, WBL and WBLB to VDD (precharge on between
*   operations and in standby). PRE_B high: the lines float and RBL is held by the
*   keeper, a weak PMOS path from VDD gated by SO (the sense inverter's output, low
*   while RBL is high); it lets go once a discharging cell has pulled RBL through the
*   sense trip and SO rises.
*   Ports: PRE_B RBL WBL WBLB SO VDD VSS.
*   Sized for: each line from 0 V back to 90% VDD well inside 1.5 ns at ss (1.08 V,
*   -40 C) from the control's PRE_B driver (17 columns on it); a keeper that holds RBL
*   for a whole 20 ns cycle against 15 leaking cells (and a selected cell storing 1) at
*   ff and fs 85 C, and that costs a -3 sigma read cell at ss/sf -40 C as little as
*   possible: it has nA of leakage to hold and fights uA of cell current.
*   Key figures, scratch benches in build/colC on 16 separate cells with the array's
*   bitline wire; "-3 sigma cell": the read stack's MRA and MRD each +70 mV in Vth
*   (read current -25% at ss; the kit's mismatch gives 17 mV a device, 3 sigma = 51 mV):
*     precharge, PRE_B 50% -> far end of the line at 90% VDD, from 0 V (rd.py, wr.py):
*       RBL ss 0.72 ns, ss 85 C 0.76, fs 0.68, sf 0.51, tt 0.49;
*       WBL/WBLB ss 0.63 ns, ss 85 C 0.67, fs 0.58, sf 0.44, ff 0.30
*     keeper current, SO = 0, RBL at the trip / at VDD - 50 mV (keep.py): ff 2.7 uA /
*       0.34 uA, fs 1.45 / 0.24 uA, ss 2.0 uA at the trip; 16 cells storing 0 leak
*       7.9 / 10.7 nA (ff) and 2.9 / 4.0 nA (fs) at the same levels
*     hold, precharge off 20 ns, row 15 selected storing 1, 15 cells storing 0 (rd.py
*       hold1): RBL min 1.301 V at ff (trip 0.78 V), 1.065 V at fs (trip 0.61 V); with
*       every cell's read stack 51 mV leakier: 1.298 / 1.064 V; SO stays below 2 mV
*     against a -3 sigma cell, RWL 50% -> SO 50% (rd.py read): ss 0.58 ns (0.53 without
*       the keeper), sf 0.49 ns (0.45); SO rises and RBL goes to 0 V
*     standby at ff 1.32 V 85 C: 0.16 nA of its own (every device has Vds = 0); the
*       write driver's 1.69 nA and the cells' bitline leakage reach VDD through it
*       (leak2.py)
*   Quirks: the keeper is a short switch on SO in series with a long always-on PMOS
*   (gate at VSS): SO sees only a minimum gate, and the keeper's current is set by the
*   limiter's length. A single long keeper put ~1.5 fF on SO and cost 100 ps a read.
*   The bitline wire is in jerram_array; PRE_B's wire is in jerram_ctrl.
.subckt jerram_pre PRE_B RBL WBL WBLB SO VDD VSS
xmp_pre_rbl  RBL  PRE_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; 0 -> 90% in 0.72 ns at ss (<= 1.5 ns); small PRE_B load (17 columns x 3 gates)
xmp_pre_wbl  WBL  PRE_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; same as RBL: a written bitline returns from 0 V in 0.63 ns at ss
xmp_pre_wblb WBLB PRE_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; mirror of xmp_pre_wbl
xmp_keep     keep_m SO  VDD    VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.53u ps=0.98u ; keeper switch: short, so SO sees only ~0.2 fF of gate
xmp_keep_r   RBL   VSS keep_m VDD sg13_lv_pmos w=0.15u l=2.0u ad=0.051p as=0.0285p pd=0.98u ps=0.53u  ; always-on limiter: ~2 uA at ss, >50x the 16-cell leakage at ff 85 C; longer adds its channel to RBL
.ends jerram_pre
