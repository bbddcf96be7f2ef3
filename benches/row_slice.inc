* row slice for write_pulse and write_end: row 15 written with 5555 (hex) through the real control, wordline driver and column periphery
.param vdist = 0.12
.param tdist = 0
.csparam vdd_c = {vdd}

* A 10 Gohm shunt on every node lets the operating point converge for every mismatch
* draw (gmin stepping failed on a few at ss and sf -40 C); it draws 0.1 nA a node at 1 V.
.option rshunt=1e10

* operating point guess
* The typical corner's operating point as .nodeset lines lets the direct Newton step
* converge without gmin stepping; the cells' .ic lines still win on their nodes.
.include $ROOT/tests/cases/row_slice_nodeset.inc

* cells holding a value
* One cell each, its state set by .ic, so every instance keeps its own mismatch draw.
.subckt stored0 WWL RWL WBL WBLB RBL VDD VSS
xcell WWL RWL WBL WBLB RBL VDD VSS jerram_cell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
.ends stored0
.subckt stored1 WWL RWL WBL WBLB RBL VDD VSS
xcell WWL RWL WBL WBLB RBL VDD VSS jerram_cell
.ic v(xcell.q)={vdd} v(xcell.qb)=0
.ends stored1

* supply: 2 ohm and the 130 MHz square, rising edge at {tdist}
vsup vdd_dc 0 dc {vdd}
vdist vdd_s vdd_dc pulse({-vdist/2} {vdist/2} {tdist} 200p 200p 3.6462n 7.6923n)
rsup vdd_s vdd 2

* pins: CLK through 200 ohm; write of row 15 through 1 kohm, DIN = 5555 (hex), the complement of the row
vin vdd_in 0 dc {vdd}
vclk clk_s 0 pwl(0 0 1.0n 0 1.1n {vdd})
rclk clk_s clk 200
rcen mcen 0 1k
rwen mwen 0 1k
ra3 ma3 vdd_in 1k
ra2 ma2 vdd_in 1k
ra1 ma1 vdd_in 1k
ra0 ma0 vdd_in 1k
rdin_odd md_odd 0 1k
rdin_even md_even vdd_in 1k

* control
xctrl clk mcen mwen ma3 ma2 ma1 ma0 md_odd md_even md_odd md_even md_odd md_even md_odd md_even
+ md_odd md_even md_odd md_even md_odd md_even md_odd md_even
+ done al3 al2 al1 al0 dl15 dl14 dl13 dl12 dl11 dl10 dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ wclk rclk pre_b we sae vdd 0 jerram_ctrl
rdone done 0 1k          ; DONE low, as the idle replica holds it on a write

* write wordline drivers as in the decoder, row 15 selected
xwwl0 wclk 0 0 wwl0 vdd 0 jerram_wldrv
xwwl1 wclk 0 0 wwl1 vdd 0 jerram_wldrv
xwwl2 wclk 0 0 wwl2 vdd 0 jerram_wldrv
xwwl3 wclk vdd 0 wwl3 vdd 0 jerram_wldrv
xwwl4 wclk 0 0 wwl4 vdd 0 jerram_wldrv
xwwl5 wclk 0 0 wwl5 vdd 0 jerram_wldrv
xwwl6 wclk 0 0 wwl6 vdd 0 jerram_wldrv
xwwl7 wclk vdd 0 wwl7 vdd 0 jerram_wldrv
xwwl8 wclk 0 0 wwl8 vdd 0 jerram_wldrv
xwwl9 wclk 0 0 wwl9 vdd 0 jerram_wldrv
xwwl10 wclk 0 0 wwl10 vdd 0 jerram_wldrv
xwwl11 wclk vdd 0 wwl11 vdd 0 jerram_wldrv
xwwl12 wclk 0 vdd wwl12 vdd 0 jerram_wldrv
xwwl13 wclk 0 vdd wwl13 vdd 0 jerram_wldrv
xwwl14 wclk 0 vdd wwl14 vdd 0 jerram_wldrv
xwwl15 wclk vdd vdd wwl15 vdd 0 jerram_wldrv

* selected row: every cell holds the complement of DIN, read wordlines low
xc_r15_c0 wwl15_0 0 wbl0 wblb0 rbl0 vdd 0 stored0
xc_r15_c1 wwl15_1 0 wbl1 wblb1 rbl1 vdd 0 stored1
xc_r15_c2 wwl15_2 0 wbl2 wblb2 rbl2 vdd 0 stored0
xc_r15_c3 wwl15_3 0 wbl3 wblb3 rbl3 vdd 0 stored1
xc_r15_c4 wwl15_4 0 wbl4 wblb4 rbl4 vdd 0 stored0
xc_r15_c5 wwl15_5 0 wbl5 wblb5 rbl5 vdd 0 stored1
xc_r15_c6 wwl15_6 0 wbl6 wblb6 rbl6 vdd 0 stored0
xc_r15_c7 wwl15_7 0 wbl7 wblb7 rbl7 vdd 0 stored1
xc_r15_c8 wwl15_8 0 wbl8 wblb8 rbl8 vdd 0 stored0
xc_r15_c9 wwl15_9 0 wbl9 wblb9 rbl9 vdd 0 stored1
xc_r15_c10 wwl15_10 0 wbl10 wblb10 rbl10 vdd 0 stored0
xc_r15_c11 wwl15_11 0 wbl11 wblb11 rbl11 vdd 0 stored1
xc_r15_c12 wwl15_12 0 wbl12 wblb12 rbl12 vdd 0 stored0
xc_r15_c13 wwl15_13 0 wbl13 wblb13 rbl13 vdd 0 stored1
xc_r15_c14 wwl15_14 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r15_c15 wwl15_15 0 wbl15 wblb15 rbl15 vdd 0 stored1

* column 14: written 1; the other rows hold 0, which its low WBLB would overwrite
xc_r0_c14 wwl0 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r1_c14 wwl1 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r2_c14 wwl2 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r3_c14 wwl3 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r4_c14 wwl4 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r5_c14 wwl5 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r6_c14 wwl6 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r7_c14 wwl7 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r8_c14 wwl8 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r9_c14 wwl9 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r10_c14 wwl10 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r11_c14 wwl11 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r12_c14 wwl12 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r13_c14 wwl13 0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r14_c14 wwl14 0 wbl14 wblb14 rbl14 vdd 0 stored0

* column 15: written 0; the other rows hold 1, which its low WBL would overwrite
xc_r0_c15 wwl0 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r1_c15 wwl1 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r2_c15 wwl2 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r3_c15 wwl3 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r4_c15 wwl4 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r5_c15 wwl5 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r6_c15 wwl6 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r7_c15 wwl7 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r8_c15 wwl8 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r9_c15 wwl9 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r10_c15 wwl10 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r11_c15 wwl11 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r12_c15 wwl12 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r13_c15 wwl13 0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r14_c15 wwl14 0 wbl15 wblb15 rbl15 vdd 0 stored1

* column periphery
xcol0 pre_b we sae dl0 wbl0 wblb0 rbl0 so0 dout0 vdd 0 jerram_column
xcol1 pre_b we sae dl1 wbl1 wblb1 rbl1 so1 dout1 vdd 0 jerram_column
xcol2 pre_b we sae dl2 wbl2 wblb2 rbl2 so2 dout2 vdd 0 jerram_column
xcol3 pre_b we sae dl3 wbl3 wblb3 rbl3 so3 dout3 vdd 0 jerram_column
xcol4 pre_b we sae dl4 wbl4 wblb4 rbl4 so4 dout4 vdd 0 jerram_column
xcol5 pre_b we sae dl5 wbl5 wblb5 rbl5 so5 dout5 vdd 0 jerram_column
xcol6 pre_b we sae dl6 wbl6 wblb6 rbl6 so6 dout6 vdd 0 jerram_column
xcol7 pre_b we sae dl7 wbl7 wblb7 rbl7 so7 dout7 vdd 0 jerram_column
xcol8 pre_b we sae dl8 wbl8 wblb8 rbl8 so8 dout8 vdd 0 jerram_column
xcol9 pre_b we sae dl9 wbl9 wblb9 rbl9 so9 dout9 vdd 0 jerram_column
xcol10 pre_b we sae dl10 wbl10 wblb10 rbl10 so10 dout10 vdd 0 jerram_column
xcol11 pre_b we sae dl11 wbl11 wblb11 rbl11 so11 dout11 vdd 0 jerram_column
xcol12 pre_b we sae dl12 wbl12 wblb12 rbl12 so12 dout12 vdd 0 jerram_column
xcol13 pre_b we sae dl13 wbl13 wblb13 rbl13 so13 dout13 vdd 0 jerram_column
xcol14 pre_b we sae dl14 wbl14 wblb14 rbl14 so14 dout14 vdd 0 jerram_column
xcol15 pre_b we sae dl15 wbl15 wblb15 rbl15 so15 dout15 vdd 0 jerram_column

* control lines beyond the slice
cwclk_run wclk 0 20.1f  ; WCLK along the drawn decoder (extracted)
cpre_rep pre_b 0 5f     ; the replica's column and its 0.9 um precharge gate

* wires: each line's capacitance from the drawn array's extraction, spread over its cells;
* resistance estimated at 0.5 ohm/um (the extraction is capacitance only)
* row 15 wordline: 17 segments of 6.9 um from the driver
rwwl15_0 wwl15 wwl15_0 3.45
cwwl15_0 wwl15_0 0 1.64f
rwwl15_1 wwl15_0 wwl15_1 3.45
cwwl15_1 wwl15_1 0 1.64f
rwwl15_2 wwl15_1 wwl15_2 3.45
cwwl15_2 wwl15_2 0 1.64f
rwwl15_3 wwl15_2 wwl15_3 3.45
cwwl15_3 wwl15_3 0 1.64f
rwwl15_4 wwl15_3 wwl15_4 3.45
cwwl15_4 wwl15_4 0 1.64f
rwwl15_5 wwl15_4 wwl15_5 3.45
cwwl15_5 wwl15_5 0 1.64f
rwwl15_6 wwl15_5 wwl15_6 3.45
cwwl15_6 wwl15_6 0 1.64f
rwwl15_7 wwl15_6 wwl15_7 3.45
cwwl15_7 wwl15_7 0 1.64f
rwwl15_8 wwl15_7 wwl15_8 3.45
cwwl15_8 wwl15_8 0 1.64f
rwwl15_9 wwl15_8 wwl15_9 3.45
cwwl15_9 wwl15_9 0 1.64f
rwwl15_10 wwl15_9 wwl15_10 3.45
cwwl15_10 wwl15_10 0 1.64f
rwwl15_11 wwl15_10 wwl15_11 3.45
cwwl15_11 wwl15_11 0 1.64f
rwwl15_12 wwl15_11 wwl15_12 3.45
cwwl15_12 wwl15_12 0 1.64f
rwwl15_13 wwl15_12 wwl15_13 3.45
cwwl15_13 wwl15_13 0 1.64f
rwwl15_14 wwl15_13 wwl15_14 3.45
cwwl15_14 wwl15_14 0 1.64f
rwwl15_15 wwl15_14 wwl15_15 3.45
cwwl15_15 wwl15_15 0 1.64f
rwwl15_16 wwl15_15 wwl15_16 3.45
cwwl15_16 wwl15_16 0 1.64f
* bitlines of 52 um, lumped: their 26 ohm adds well under 1 ps
crbl14 rbl14 0 12.0f
cwbl14 wbl14 0 10.2f
cwblb14 wblb14 0 8.2f
crbl15 rbl15 0 12.0f
cwbl15 wbl15 0 10.2f
cwblb15 wblb15 0 8.2f

* columns 0 to 13: each bitline's 15 other cells and its wire
crbl0 rbl0 0 15.7f
cwbl0 wbl0 0 13.9f
cwblb0 wblb0 0 11.9f
crbl1 rbl1 0 15.7f
cwbl1 wbl1 0 13.9f
cwblb1 wblb1 0 11.9f
crbl2 rbl2 0 15.7f
cwbl2 wbl2 0 13.9f
cwblb2 wblb2 0 11.9f
crbl3 rbl3 0 15.7f
cwbl3 wbl3 0 13.9f
cwblb3 wblb3 0 11.9f
crbl4 rbl4 0 15.7f
cwbl4 wbl4 0 13.9f
cwblb4 wblb4 0 11.9f
crbl5 rbl5 0 15.7f
cwbl5 wbl5 0 13.9f
cwblb5 wblb5 0 11.9f
crbl6 rbl6 0 15.7f
cwbl6 wbl6 0 13.9f
cwblb6 wblb6 0 11.9f
crbl7 rbl7 0 15.7f
cwbl7 wbl7 0 13.9f
cwblb7 wblb7 0 11.9f
crbl8 rbl8 0 15.7f
cwbl8 wbl8 0 13.9f
cwblb8 wblb8 0 11.9f
crbl9 rbl9 0 15.7f
cwbl9 wbl9 0 13.9f
cwblb9 wblb9 0 11.9f
crbl10 rbl10 0 15.7f
cwbl10 wbl10 0 13.9f
cwblb10 wblb10 0 11.9f
crbl11 rbl11 0 15.7f
cwbl11 wbl11 0 13.9f
cwblb11 wblb11 0 11.9f
crbl12 rbl12 0 15.7f
cwbl12 wbl12 0 13.9f
cwblb12 wblb12 0 11.9f
crbl13 rbl13 0 15.7f
cwbl13 wbl13 0 13.9f
cwblb13 wblb13 0 11.9f
