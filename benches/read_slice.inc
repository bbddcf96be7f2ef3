* column slice for read_margin and read_back_to_back: row 15 read through the real control, wordline drivers, replica and column periphery
.param vdist = 0.12
.param tdist = 0
.csparam vdd_c = {vdd}

* A 10 Gohm shunt on every node lets the operating point converge for every mismatch
* draw (gmin stepping failed on a few at ss and sf -40 C); it draws 0.1 nA a node at 1 V.
.option rshunt=1e10

* operating point guess
* The typical corner's operating point as .nodeset lines lets the direct Newton step
* converge without gmin stepping; the cells' and latches' .ic lines still win on their nodes.
.include $ROOT/tests/cases/read_slice_nodeset.inc

* cells holding a value
.subckt stored0 WWL RWL WBL WBLB RBL VDD VSS
xcell WWL RWL WBL WBLB RBL VDD VSS jerram_cell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
.ends stored0
.subckt stored1 WWL RWL WBL WBLB RBL VDD VSS
xcell WWL RWL WBL WBLB RBL VDD VSS jerram_cell
.ic v(xcell.q)={vdd} v(xcell.qb)=0
.ends stored1

* supply: 2 ohm and the 130 MHz square, rising edge at {tdist}
* The read_margin rows place an edge on RWL's rise: {tdist} = -1.52 ns for the falling one, 2.13 ns for the rising one.
vsup vdd_dc 0 dc {vdd}
vdist vdd_s vdd_dc pulse({-vdist/2} {vdist/2} {tdist} 200p 200p 3.6462n 7.6923n)
rsup vdd_s vdd 2

* pins: CLK (the deck's vclk into clk_s) through 200 ohm, read of row 15 through 1 kohm
vin vdd_in 0 dc {vdd}
rclk clk_s clk 200
rcen mcen 0 1k
rwen mwen vdd_in 1k
ra3 ma3 vdd_in 1k
ra2 ma2 vdd_in 1k
ra1 ma1 vdd_in 1k
ra0 ma0 vdd_in 1k
rdin md 0 1k             ; data pins low

* control
xctrl clk mcen mwen ma3 ma2 ma1 ma0 md md md md md md md md md md md md md md md md
+ done al3 al2 al1 al0 dl15 dl14 dl13 dl12 dl11 dl10 dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ wclk rclk pre_b we sae vdd 0 jerram_ctrl

* read wordline drivers as in the decoder, row 15 selected
xrwl0 rclk 0 0 rwl0 vdd 0 jerram_wldrv
xrwl1 rclk 0 0 rwl1 vdd 0 jerram_wldrv
xrwl2 rclk 0 0 rwl2 vdd 0 jerram_wldrv
xrwl3 rclk vdd 0 rwl3 vdd 0 jerram_wldrv
xrwl4 rclk 0 0 rwl4 vdd 0 jerram_wldrv
xrwl5 rclk 0 0 rwl5 vdd 0 jerram_wldrv
xrwl6 rclk 0 0 rwl6 vdd 0 jerram_wldrv
xrwl7 rclk vdd 0 rwl7 vdd 0 jerram_wldrv
xrwl8 rclk 0 0 rwl8 vdd 0 jerram_wldrv
xrwl9 rclk 0 0 rwl9 vdd 0 jerram_wldrv
xrwl10 rclk 0 0 rwl10 vdd 0 jerram_wldrv
xrwl11 rclk vdd 0 rwl11 vdd 0 jerram_wldrv
xrwl12 rclk 0 vdd rwl12 vdd 0 jerram_wldrv
xrwl13 rclk 0 vdd rwl13 vdd 0 jerram_wldrv
xrwl14 rclk 0 vdd rwl14 vdd 0 jerram_wldrv
xrwl15 rclk vdd vdd rwl15 vdd 0 jerram_wldrv

* replica column, as in jerram_array: rows 0 and 1 hold 0 and discharge
xrep rclk pre_b rwl_rep rbl_rep done vdd 0 jerram_replica
xrep_r0 vdd rep_v0 0 vdd rbl_rep vdd 0 jerram_cell
xrep_r1 vdd rep_v1 0 vdd rbl_rep vdd 0 jerram_cell
xrep_r2 vdd rep_v2 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r3 vdd rep_v3 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r4 vdd rep_v4 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r5 vdd rep_v5 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r6 vdd rep_v6 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r7 vdd rep_v7 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r8 vdd rep_v8 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r9 vdd rep_v9 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r10 vdd rep_v10 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r11 vdd rep_v11 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r12 vdd rep_v12 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r13 vdd rep_v13 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r14 vdd rep_v14 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r15 vdd rep_v15 vdd 0 rbl_rep vdd 0 jerram_cell

* selected row, columns 0 to 13: read bitlines precharged by .ic, write bitlines high
xc_r15_c0 0 rwl15_0 vdd vdd rbl0 vdd 0 stored0
xc_r15_c1 0 rwl15_1 vdd vdd rbl1 vdd 0 stored1
xc_r15_c2 0 rwl15_2 vdd vdd rbl2 vdd 0 stored0
xc_r15_c3 0 rwl15_3 vdd vdd rbl3 vdd 0 stored1
xc_r15_c4 0 rwl15_4 vdd vdd rbl4 vdd 0 stored0
xc_r15_c5 0 rwl15_5 vdd vdd rbl5 vdd 0 stored1
xc_r15_c6 0 rwl15_6 vdd vdd rbl6 vdd 0 stored0
xc_r15_c7 0 rwl15_7 vdd vdd rbl7 vdd 0 stored1
xc_r15_c8 0 rwl15_8 vdd vdd rbl8 vdd 0 stored0
xc_r15_c9 0 rwl15_9 vdd vdd rbl9 vdd 0 stored1
xc_r15_c10 0 rwl15_10 vdd vdd rbl10 vdd 0 stored0
xc_r15_c11 0 rwl15_11 vdd vdd rbl11 vdd 0 stored1
xc_r15_c12 0 rwl15_12 vdd vdd rbl12 vdd 0 stored0
xc_r15_c13 0 rwl15_13 vdd vdd rbl13 vdd 0 stored1

* data column 14: reads 1, the other rows hold 0: most leakage against the keeper
xc_r15_c14 0 rwl15_14 wbl14 wblb14 rbl14 vdd 0 stored1
xc_r0_c14 0 rwl0 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r1_c14 0 rwl1 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r2_c14 0 rwl2 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r3_c14 0 rwl3 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r4_c14 0 rwl4 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r5_c14 0 rwl5 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r6_c14 0 rwl6 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r7_c14 0 rwl7 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r8_c14 0 rwl8 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r9_c14 0 rwl9 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r10_c14 0 rwl10 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r11_c14 0 rwl11 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r12_c14 0 rwl12 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r13_c14 0 rwl13 wbl14 wblb14 rbl14 vdd 0 stored0
xc_r14_c14 0 rwl14 wbl14 wblb14 rbl14 vdd 0 stored0
xcol14 pre_b we sae dl14 wbl14 wblb14 rbl14 so14 dout14 vdd 0 jerram_column
cdout14 dout14 0 20f

* data column 15: reads 0, the other rows hold 1: no leakage helps it
xc_r15_c15 0 rwl15_15 wbl15 wblb15 rbl15 vdd 0 stored0
xc_r0_c15 0 rwl0 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r1_c15 0 rwl1 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r2_c15 0 rwl2 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r3_c15 0 rwl3 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r4_c15 0 rwl4 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r5_c15 0 rwl5 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r6_c15 0 rwl6 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r7_c15 0 rwl7 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r8_c15 0 rwl8 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r9_c15 0 rwl9 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r10_c15 0 rwl10 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r11_c15 0 rwl11 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r12_c15 0 rwl12 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r13_c15 0 rwl13 wbl15 wblb15 rbl15 vdd 0 stored1
xc_r14_c15 0 rwl14 wbl15 wblb15 rbl15 vdd 0 stored1
xcol15 pre_b we sae dl15 wbl15 wblb15 rbl15 so15 dout15 vdd 0 jerram_column
cdout15 dout15 0 20f

* wires: each line's capacitance from the drawn array's extraction, spread over its cells;
* resistance estimated at 0.5 ohm/um (the extraction is capacitance only)
* row 15 wordline: 17 segments of 6.9 um from the driver
rrwl15_0 rwl15 rwl15_0 3.45
crwl15_0 rwl15_0 0 1.32f
rrwl15_1 rwl15_0 rwl15_1 3.45
crwl15_1 rwl15_1 0 1.32f
rrwl15_2 rwl15_1 rwl15_2 3.45
crwl15_2 rwl15_2 0 1.32f
rrwl15_3 rwl15_2 rwl15_3 3.45
crwl15_3 rwl15_3 0 1.32f
rrwl15_4 rwl15_3 rwl15_4 3.45
crwl15_4 rwl15_4 0 1.32f
rrwl15_5 rwl15_4 rwl15_5 3.45
crwl15_5 rwl15_5 0 1.32f
rrwl15_6 rwl15_5 rwl15_6 3.45
crwl15_6 rwl15_6 0 1.32f
rrwl15_7 rwl15_6 rwl15_7 3.45
crwl15_7 rwl15_7 0 1.32f
rrwl15_8 rwl15_7 rwl15_8 3.45
crwl15_8 rwl15_8 0 1.32f
rrwl15_9 rwl15_8 rwl15_9 3.45
crwl15_9 rwl15_9 0 1.32f
rrwl15_10 rwl15_9 rwl15_10 3.45
crwl15_10 rwl15_10 0 1.32f
rrwl15_11 rwl15_10 rwl15_11 3.45
crwl15_11 rwl15_11 0 1.32f
rrwl15_12 rwl15_11 rwl15_12 3.45
crwl15_12 rwl15_12 0 1.32f
rrwl15_13 rwl15_12 rwl15_13 3.45
crwl15_13 rwl15_13 0 1.32f
rrwl15_14 rwl15_13 rwl15_14 3.45
crwl15_14 rwl15_14 0 1.32f
rrwl15_15 rwl15_14 rwl15_15 3.45
crwl15_15 rwl15_15 0 1.32f
rrwl15_16 rwl15_15 rwl15_16 3.45
crwl15_16 rwl15_16 0 1.32f
* replica wordline: drawn up the replica column, 16 segments of 3.28 um
rrep_v0 rwl_rep rep_v0 1.64
crep_v0 rep_v0 0 0.925f
rrep_v1 rep_v0 rep_v1 1.64
crep_v1 rep_v1 0 0.925f
rrep_v2 rep_v1 rep_v2 1.64
crep_v2 rep_v2 0 0.925f
rrep_v3 rep_v2 rep_v3 1.64
crep_v3 rep_v3 0 0.925f
rrep_v4 rep_v3 rep_v4 1.64
crep_v4 rep_v4 0 0.925f
rrep_v5 rep_v4 rep_v5 1.64
crep_v5 rep_v5 0 0.925f
rrep_v6 rep_v5 rep_v6 1.64
crep_v6 rep_v6 0 0.925f
rrep_v7 rep_v6 rep_v7 1.64
crep_v7 rep_v7 0 0.925f
rrep_v8 rep_v7 rep_v8 1.64
crep_v8 rep_v8 0 0.925f
rrep_v9 rep_v8 rep_v9 1.64
crep_v9 rep_v9 0 0.925f
rrep_v10 rep_v9 rep_v10 1.64
crep_v10 rep_v10 0 0.925f
rrep_v11 rep_v10 rep_v11 1.64
crep_v11 rep_v11 0 0.925f
rrep_v12 rep_v11 rep_v12 1.64
crep_v12 rep_v12 0 0.925f
rrep_v13 rep_v12 rep_v13 1.64
crep_v13 rep_v13 0 0.925f
rrep_v14 rep_v13 rep_v14 1.64
crep_v14 rep_v14 0 0.925f
rrep_v15 rep_v14 rep_v15 1.64
crep_v15 rep_v15 0 0.925f
* bitlines of 52 um, lumped: their 26 ohm adds well under 1 ps
crbl_rep rbl_rep 0 10.7f
crbl14 rbl14 0 12.0f
cwbl14 wbl14 0 10.2f
cwblb14 wblb14 0 8.2f
crbl15 rbl15 0 12.0f
cwbl15 wbl15 0 10.2f
cwblb15 wblb15 0 8.2f

* columns left out: each bitline's 15 other cells and wire, PRE_B and SAE gates
crbl0 rbl0 0 15.7f
crbl1 rbl1 0 15.7f
crbl2 rbl2 0 15.7f
crbl3 rbl3 0 15.7f
crbl4 rbl4 0 15.7f
crbl5 rbl5 0 15.7f
crbl6 rbl6 0 15.7f
crbl7 rbl7 0 15.7f
crbl8 rbl8 0 15.7f
crbl9 rbl9 0 15.7f
crbl10 rbl10 0 15.7f
crbl11 rbl11 0 15.7f
crbl12 rbl12 0 15.7f
crbl13 rbl13 0 15.7f
cpre_cols pre_b 0 50f   ; 14 more columns at 3.6 fF each: the drawn column's PRE_B run and its 3 gates
csae_cols sae 0 56f     ; 14 more columns at 4.0 fF each: SAE's run and the latch enable
crclk_run rclk 0 19.8f  ; RCLK along the drawn decoder (extracted)

* stored states
.ic v(rbl0)={vdd} v(rbl1)={vdd} v(rbl2)={vdd} v(rbl3)={vdd} v(rbl4)={vdd} v(rbl5)={vdd} v(rbl6)={vdd}
.ic v(rbl7)={vdd} v(rbl8)={vdd} v(rbl9)={vdd} v(rbl10)={vdd} v(rbl11)={vdd} v(rbl12)={vdd} v(rbl13)={vdd}
.ic v(xcol14.xsense_q)=0 v(xcol14.xsense_qb)={vdd} v(xcol15.xsense_q)={vdd} v(xcol15.xsense_qb)=0 v(xrep.xcol.xsense_q)=0 v(xrep.xcol.xsense_qb)={vdd}
