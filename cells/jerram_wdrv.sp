* jerram_wdrv: column write driver.
*   WE = 1, D = 0: WBL is pulled to VSS; WE = 1, D = 1: WBLB is pulled to VSS. Each
*   path is a series NMOS stack, the data device on the bitline and the WE device at
*   the foot; the two paths share one WE foot device, since only one of them conducts.
*   WE = 0: nothing drives (the precharge in jerram_pre holds both lines high; WE and
*   PRE_B are never on together by the control's sequence).
*   Ports: D WE WBL WBLB VDD VSS.
*   Sized for: bitline below 10% VDD about 0.3 ns after WE 50% at ss (1.08 V, -40 C),
*   the WWL being a few ns long; D from a control-latch output inverter (P0.3/N0.15);
*   WE one net on 16 columns (one 1 um gate a column), from the control's P2.0/N1.0.
*   Key figures, scratch bench build/colC/wr.py: 16 separate cells with the array's
*   bitline wire, row 15 (the far one) written with its WWL rising with WE, 15 more
*   drivers and lumped bitlines on WE:
*     WE 50% -> far end of the bitline below 10% VDD, D = 0 / D = 1:
*       ss -40 C 0.32 / 0.31 ns; ss 85 C 0.33 (D = 0); sf -40 C 0.27 / 0.26;
*       fs 85 C 0.25 / 0.25; ff 0.16 / 0.16
*       (WE itself rises 10-90% in 0.24 ns at ss); the written cell flips at all four
*     standby at ff 1.32 V 85 C (leak2.py): 2.24 nA (D = 0) / 2.13 nA (D = 1): 0.54 / 0.43
*       in the D inverter, 1.69 nA through the foot device (one data device is always
*       on), drawn from the bitline and so through jerram_pre's precharge
*   Quirks: with the data device at the bitline, the foot node, not the bitline, follows
*   D; the foot sits near VDD - Vt through the on data device and is discharged first
*   when WE rises. D's falling foot couples into the data device's gate: D must come
*   from its own latch output (one column a driver), as jerram_ctrl does.
.subckt jerram_wdrv D WE WBL WBLB VDD VSS
xmp_dinv   d_b  D   VDD   VDD sg13_lv_pmos w=0.15u l=0.20u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; complement of D: min size, long P for leakage (D settles ns before WE)
xmn_dinv   d_b  D   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; min size
xmn_wd_bl  WBL  d_b wfoot VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.19p pd=2.68u ps=1.38u    ; D = 0 path: with xmn_we, WBL < 10% VDD 0.32 ns after WE at ss
xmn_wd_blb WBLB D   wfoot VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.19p pd=2.68u ps=1.38u    ; D = 1 path, mirror of xmn_wd_bl
xmn_we     wfoot WE VSS   VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.19p as=0.34p pd=1.38u ps=2.68u    ; shared foot: one WE gate a column; its off-state 1.7 nA at ff 85 C is most of this block's leakage
.ends jerram_wdrv
