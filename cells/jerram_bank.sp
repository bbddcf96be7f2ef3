* jerram_bank: the drawn array, row decoder and 16 column peripheries, instances only
* The three supplies are one supply, kept apart as in jerram_core.
.subckt jerram_bank A3 A2 A1 A0 WCLK RCLK PRE_B WE SAE D15 D14 D13 D12 D11 D10 D9 D8 D7 D6
+ D5 D4 D3 D2 D1 D0 DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5
+ DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 RWL_REP RBL_REP VDD_ROW VDD_ARRAY VDD_COL VSS

* row decoder and wordline drivers
xrowdec A3 A2 A1 A0 WCLK RCLK wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5
+ wwl4 wwl3 wwl2 wwl1 wwl0 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4
+ rwl3 rwl2 rwl1 rwl0 VDD_ROW VSS jerram_rowdec

* array
xarray wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl15 wbl14 wbl13 wbl12 wbl11 wbl10 wbl9 wbl8 wbl7 wbl6 wbl5 wbl4 wbl3 wbl2 wbl1 wbl0
+ wblb15 wblb14 wblb13 wblb12 wblb11 wblb10 wblb9 wblb8 wblb7 wblb6 wblb5 wblb4 wblb3 wblb2
+ wblb1 wblb0 rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2
+ rbl1 rbl0 RWL_REP RBL_REP VDD_ARRAY VSS jerram_array

* column periphery
xcol15 PRE_B WE SAE D15 wbl15 wblb15 rbl15 so15 DOUT15 VDD_COL VSS jerram_column
xcol14 PRE_B WE SAE D14 wbl14 wblb14 rbl14 so14 DOUT14 VDD_COL VSS jerram_column
xcol13 PRE_B WE SAE D13 wbl13 wblb13 rbl13 so13 DOUT13 VDD_COL VSS jerram_column
xcol12 PRE_B WE SAE D12 wbl12 wblb12 rbl12 so12 DOUT12 VDD_COL VSS jerram_column
xcol11 PRE_B WE SAE D11 wbl11 wblb11 rbl11 so11 DOUT11 VDD_COL VSS jerram_column
xcol10 PRE_B WE SAE D10 wbl10 wblb10 rbl10 so10 DOUT10 VDD_COL VSS jerram_column
xcol9 PRE_B WE SAE D9 wbl9 wblb9 rbl9 so9 DOUT9 VDD_COL VSS jerram_column
xcol8 PRE_B WE SAE D8 wbl8 wblb8 rbl8 so8 DOUT8 VDD_COL VSS jerram_column
xcol7 PRE_B WE SAE D7 wbl7 wblb7 rbl7 so7 DOUT7 VDD_COL VSS jerram_column
xcol6 PRE_B WE SAE D6 wbl6 wblb6 rbl6 so6 DOUT6 VDD_COL VSS jerram_column
xcol5 PRE_B WE SAE D5 wbl5 wblb5 rbl5 so5 DOUT5 VDD_COL VSS jerram_column
xcol4 PRE_B WE SAE D4 wbl4 wblb4 rbl4 so4 DOUT4 VDD_COL VSS jerram_column
xcol3 PRE_B WE SAE D3 wbl3 wblb3 rbl3 so3 DOUT3 VDD_COL VSS jerram_column
xcol2 PRE_B WE SAE D2 wbl2 wblb2 rbl2 so2 DOUT2 VDD_COL VSS jerram_column
xcol1 PRE_B WE SAE D1 wbl1 wblb1 rbl1 so1 DOUT1 VDD_COL VSS jerram_column
xcol0 PRE_B WE SAE D0 wbl0 wblb0 rbl0 so0 DOUT0 VDD_COL VSS jerram_column
.ends jerram_bank
