* jerram_core: the jerram macro, 16 words x 16 bits, instances only
* The four supply pins are one supply, kept apart so that the standby bench can print
* each block's share.
.subckt jerram_core CLK CEN WEN A3 A2 A1 A0 DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9
+ DIN8 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 TEST_EN TCEN TWEN TA3 TA2
+ TA1 TA0 TD15 TD14 TD13 TD12 TD11 TD10 TD9 TD8 TD7 TD6 TD5 TD4 TD3 TD2 TD1 TD0 VDD_CTRL VDD_ROW VDD_ARRAY VDD_COL VSS
* ---- test-mode mux ----
xtmux TEST_EN CEN WEN A3 A2 A1 A0 DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9 DIN8 DIN7
+ DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 TCEN TWEN TA3 TA2 TA1 TA0 TD15 TD14 TD13 TD12 TD11
+ TD10 TD9 TD8 TD7 TD6 TD5 TD4 TD3 TD2 TD1 TD0 mcen mwen ma3 ma2 ma1 ma0 md15 md14 md13
+ md12 md11 md10 md9 md8 md7 md6 md5 md4 md3 md2 md1 md0 VDD_CTRL VSS jerram_tmux
* ---- control: latches, ICLK and the read/write sequence ----
xctrl CLK mcen mwen ma3 ma2 ma1 ma0 md15 md14 md13 md12 md11 md10 md9 md8 md7 md6 md5
+ md4 md3 md2 md1 md0 done al3 al2 al1 al0 dl15 dl14 dl13 dl12 dl11 dl10 dl9 dl8 dl7 dl6
+ dl5 dl4 dl3 dl2 dl1 dl0 wclk rclk pre_b we sae VDD_CTRL VSS jerram_ctrl
* ---- row decoder and wordline drivers ----
xrowdec al3 al2 al1 al0 wclk rclk wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7
+ wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7
+ rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 VDD_ROW VSS jerram_rowdec
* ---- the array: 256 data cells and the replica column's 16 cells ----
xarray wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1
+ wwl0 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1
+ rwl0 wbl15 wbl14 wbl13 wbl12 wbl11 wbl10 wbl9 wbl8 wbl7 wbl6 wbl5 wbl4 wbl3 wbl2 wbl1
+ wbl0 wblb15 wblb14 wblb13 wblb12 wblb11 wblb10 wblb9 wblb8 wblb7 wblb6 wblb5 wblb4
+ wblb3 wblb2 wblb1 wblb0 rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5
+ rbl4 rbl3 rbl2 rbl1 rbl0 rwl_rep rbl_rep VDD_ARRAY VSS jerram_array
* ---- replica column periphery: DONE ----
xrep rclk pre_b rwl_rep rbl_rep done VDD_COL VSS jerram_replica
* ---- column periphery, one block a column ----
xcol15 pre_b we sae dl15 wbl15 wblb15 rbl15 so15 DOUT15 VDD_COL VSS jerram_column
xcol14 pre_b we sae dl14 wbl14 wblb14 rbl14 so14 DOUT14 VDD_COL VSS jerram_column
xcol13 pre_b we sae dl13 wbl13 wblb13 rbl13 so13 DOUT13 VDD_COL VSS jerram_column
xcol12 pre_b we sae dl12 wbl12 wblb12 rbl12 so12 DOUT12 VDD_COL VSS jerram_column
xcol11 pre_b we sae dl11 wbl11 wblb11 rbl11 so11 DOUT11 VDD_COL VSS jerram_column
xcol10 pre_b we sae dl10 wbl10 wblb10 rbl10 so10 DOUT10 VDD_COL VSS jerram_column
xcol9 pre_b we sae dl9 wbl9 wblb9 rbl9 so9 DOUT9 VDD_COL VSS jerram_column
xcol8 pre_b we sae dl8 wbl8 wblb8 rbl8 so8 DOUT8 VDD_COL VSS jerram_column
xcol7 pre_b we sae dl7 wbl7 wblb7 rbl7 so7 DOUT7 VDD_COL VSS jerram_column
xcol6 pre_b we sae dl6 wbl6 wblb6 rbl6 so6 DOUT6 VDD_COL VSS jerram_column
xcol5 pre_b we sae dl5 wbl5 wblb5 rbl5 so5 DOUT5 VDD_COL VSS jerram_column
xcol4 pre_b we sae dl4 wbl4 wblb4 rbl4 so4 DOUT4 VDD_COL VSS jerram_column
xcol3 pre_b we sae dl3 wbl3 wblb3 rbl3 so3 DOUT3 VDD_COL VSS jerram_column
xcol2 pre_b we sae dl2 wbl2 wblb2 rbl2 so2 DOUT2 VDD_COL VSS jerram_column
xcol1 pre_b we sae dl1 wbl1 wblb1 rbl1 so1 DOUT1 VDD_COL VSS jerram_column
xcol0 pre_b we sae dl0 wbl0 wblb0 rbl0 so0 DOUT0 VDD_COL VSS jerram_column
.ends jerram_core
