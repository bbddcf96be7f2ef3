* jerram_replica: replica column periphery that times the read sense
* The detector is a data column's own sense, wiring included, so a supply step moves both
* trips alike; the margin comes only from the two discharging cells and the added MIM load.
.subckt jerram_replica RCLK PRE_B RWL_REP RBL_REP DONE VDD VSS

* replica RWL driver, as a row's
xrwl RCLK VDD VDD RWL_REP VDD VSS jerram_wldrv

* precharge, keeper and detector
xcol PRE_B VSS VSS VSS VDD VDD RBL_REP so_rep dout_nc VDD VSS jerram_column ; the data columns' drawn block: write driver idle, write bitlines at VDD, latch closed
xmp_pre_rep RBL_REP PRE_B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u ; with the column's 0.3 um, 4x a data column's precharge for about 4x its bitline load (the MIM)

* DONE buffer
xmp_d1 done_n so_rep VDD VDD sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; small: SO's load stays close to a data column's
xmn_d1 done_n so_rep VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; P/N 2:1
xmp_d2 DONE done_n VDD VDD sg13_lv_pmos w=2.00u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u       ; SAE NAND3, five delay stages and ~115 um of wire, ~35 fF
xmn_d2 DONE done_n VSS VSS sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; P/N 2:1

* added replica load
xcadd RBL_REP VSS cap_cmim w=6.4u l=6.4u                                   ; ~61 fF (1.5 fF/um2): with k = 2, the replica bitline discharges about 1.5x as long as a drawn data RBL
.ends jerram_replica
