* jerram_latch: input latch, transparent while CLK is low
.subckt jerram_latch D CK CK_B Q QB VDD VSS

* input clocked inverter
xmp_i1 p1 D    VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.53u  ; min size: the pin side sets no speed here
xmp_i2 QB CK   p1  VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0285p as=0.0285p pd=0.53u ps=0.53u ; open while CLK is low
xmn_i2 QB CK_B n1  VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.0285p pd=0.53u ps=0.53u ; open while CLK is low
xmn_i1 n1 D    VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.53u ps=0.98u  ; min size

* output inverter
xmp_o Q QB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; the drawn decoder's address run and gates: the old row's pre lines must fall before RCLK
xmn_o Q QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; P/N 2:1

* feedback clocked inverter
xmp_f1 p2 Q    VDD VDD sg13_lv_pmos w=0.15u l=0.20u ad=0.051p as=0.0285p pd=0.98u ps=0.53u  ; weak, long P for leakage
xmp_f2 QB CK_B p2  VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0285p as=0.0285p pd=0.53u ps=0.53u ; holds while CLK is high
xmn_f2 QB CK   n2  VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.0285p pd=0.53u ps=0.53u ; holds while CLK is high
xmn_f1 n2 Q    VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.53u ps=0.98u  ; min size
.ends jerram_latch
