* jerram_dly: stacked inverter, one stage of the control's delay lines
.subckt jerram_dly A Y VDD VSS
xmp_a p A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.53u ps=0.98u ; two P in series: slow, half the leakage
xmp_b Y A p   VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.53u ; min size
xmn_b Y A n   VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.53u ; L 0.13: lv N leaks more when longer
xmn_a n A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.53u ps=0.98u ; min size
.ends jerram_dly
