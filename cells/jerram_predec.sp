* jerram_predec: predecoder gate, NAND2 and inverter into one pre line
.subckt jerram_predec A B Y VDD VSS
xmp_na y_b A VDD VDD sg13_lv_pmos w=1.0u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u      ; one alone lifts y_b when one address bit changes; L 0.2: the one low NAND2 of a group leaks through both P in standby
xmp_nb y_b B VDD VDD sg13_lv_pmos w=1.0u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u      ; as xmp_na
xmn_na y_b A m   VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u ; stack of two, 2x
xmn_nb m   B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u ; as xmn_na
xmp_i  Y y_b VDD VDD sg13_lv_pmos w=2u l=0.35u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u   ; 8 NAND3 gates and 52 um of wire; three of four lines sit low in standby: L 0.35
xmn_i  Y y_b VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u ; the old line's fall, which RCLK and WCLK wait for
.ends jerram_predec
