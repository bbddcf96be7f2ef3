* jerram_rowdec: 4-to-16 row decoder with write and read wordline drivers
* The replica's RWL driver in jerram_replica is a jerram_wldrv too, so it matches a row.
.subckt jerram_rowdec A3 A2 A1 A0 WCLK RCLK WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8
+ WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7
+ RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 VDD VSS

* address complements
xmp_ainv0 a0_b A0 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; L 0.2 keeps its leakage small while A = 1
xmn_ainv0 a0_b A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; A sees this inverter and two NAND2 gates
xmp_ainv1 a1_b A1 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as xmp_ainv0
xmn_ainv1 a1_b A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xmn_ainv0
xmp_ainv2 a2_b A2 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as xmp_ainv0
xmn_ainv2 a2_b A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xmn_ainv0
xmp_ainv3 a3_b A3 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as xmp_ainv0
xmn_ainv3 a3_b A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xmn_ainv0

* predecoders: pre_lo from A1:A0, pre_hi from A3:A2
xpre_lo0 a1_b a0_b pre_lo0 VDD VSS jerram_predec
xpre_lo1 a1_b A0 pre_lo1 VDD VSS jerram_predec
xpre_lo2 A1 a0_b pre_lo2 VDD VSS jerram_predec
xpre_lo3 A1 A0 pre_lo3 VDD VSS jerram_predec
xpre_hi0 a3_b a2_b pre_hi0 VDD VSS jerram_predec
xpre_hi1 a3_b A2 pre_hi1 VDD VSS jerram_predec
xpre_hi2 A3 a2_b pre_hi2 VDD VSS jerram_predec
xpre_hi3 A3 A2 pre_hi3 VDD VSS jerram_predec

* write wordline drivers
xwwl15 WCLK pre_lo3 pre_hi3 WWL15 VDD VSS jerram_wldrv
xwwl14 WCLK pre_lo2 pre_hi3 WWL14 VDD VSS jerram_wldrv
xwwl13 WCLK pre_lo1 pre_hi3 WWL13 VDD VSS jerram_wldrv
xwwl12 WCLK pre_lo0 pre_hi3 WWL12 VDD VSS jerram_wldrv
xwwl11 WCLK pre_lo3 pre_hi2 WWL11 VDD VSS jerram_wldrv
xwwl10 WCLK pre_lo2 pre_hi2 WWL10 VDD VSS jerram_wldrv
xwwl9 WCLK pre_lo1 pre_hi2 WWL9 VDD VSS jerram_wldrv
xwwl8 WCLK pre_lo0 pre_hi2 WWL8 VDD VSS jerram_wldrv
xwwl7 WCLK pre_lo3 pre_hi1 WWL7 VDD VSS jerram_wldrv
xwwl6 WCLK pre_lo2 pre_hi1 WWL6 VDD VSS jerram_wldrv
xwwl5 WCLK pre_lo1 pre_hi1 WWL5 VDD VSS jerram_wldrv
xwwl4 WCLK pre_lo0 pre_hi1 WWL4 VDD VSS jerram_wldrv
xwwl3 WCLK pre_lo3 pre_hi0 WWL3 VDD VSS jerram_wldrv
xwwl2 WCLK pre_lo2 pre_hi0 WWL2 VDD VSS jerram_wldrv
xwwl1 WCLK pre_lo1 pre_hi0 WWL1 VDD VSS jerram_wldrv
xwwl0 WCLK pre_lo0 pre_hi0 WWL0 VDD VSS jerram_wldrv

* read wordline drivers
xrwl15 RCLK pre_lo3 pre_hi3 RWL15 VDD VSS jerram_wldrv
xrwl14 RCLK pre_lo2 pre_hi3 RWL14 VDD VSS jerram_wldrv
xrwl13 RCLK pre_lo1 pre_hi3 RWL13 VDD VSS jerram_wldrv
xrwl12 RCLK pre_lo0 pre_hi3 RWL12 VDD VSS jerram_wldrv
xrwl11 RCLK pre_lo3 pre_hi2 RWL11 VDD VSS jerram_wldrv
xrwl10 RCLK pre_lo2 pre_hi2 RWL10 VDD VSS jerram_wldrv
xrwl9 RCLK pre_lo1 pre_hi2 RWL9 VDD VSS jerram_wldrv
xrwl8 RCLK pre_lo0 pre_hi2 RWL8 VDD VSS jerram_wldrv
xrwl7 RCLK pre_lo3 pre_hi1 RWL7 VDD VSS jerram_wldrv
xrwl6 RCLK pre_lo2 pre_hi1 RWL6 VDD VSS jerram_wldrv
xrwl5 RCLK pre_lo1 pre_hi1 RWL5 VDD VSS jerram_wldrv
xrwl4 RCLK pre_lo0 pre_hi1 RWL4 VDD VSS jerram_wldrv
xrwl3 RCLK pre_lo3 pre_hi0 RWL3 VDD VSS jerram_wldrv
xrwl2 RCLK pre_lo2 pre_hi0 RWL2 VDD VSS jerram_wldrv
xrwl1 RCLK pre_lo1 pre_hi0 RWL1 VDD VSS jerram_wldrv
xrwl0 RCLK pre_lo0 pre_hi0 RWL0 VDD VSS jerram_wldrv

.ends jerram_rowdec
