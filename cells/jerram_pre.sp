* jerram_pre: column precharge and read-bitline keeper
* The keeper is a short switch on SO in series with a long always-on PMOS, so SO sees
* only a minimum gate and the limiter's length sets the keeper current.
.subckt jerram_pre PRE_B RBL WBL WBLB SO VDD VSS
xmp_pre_rbl  RBL  PRE_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; back to 90% well inside 1.5 ns at ss; light PRE_B load (17 columns x 3 gates)
xmp_pre_wbl  WBL  PRE_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; same as RBL: a written bitline returns from 0 V
xmp_pre_wblb WBLB PRE_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; mirror of xmp_pre_wbl
xmp_keep     keep_m SO  VDD    VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.53u ps=0.98u ; keeper switch: short, so SO sees only ~0.2 fF of gate
xmp_keep_r   RBL   VSS keep_m VDD sg13_lv_pmos w=0.15u l=2.0u ad=0.051p as=0.0285p pd=0.98u ps=0.53u  ; always-on limiter: holds 15 leaking cells at ff 85 C, loses to a -3 sigma cell; longer adds its channel to RBL
.ends jerram_pre
