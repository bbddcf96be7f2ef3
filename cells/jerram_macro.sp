* jerram_macro: jerram_core with its routed self-test controller, instances only
* The five supply pins are one supply, kept apart so that the standby bench can print
* each block's share; VDD_BIST feeds the controller, fill included.
.subckt jerram_macro CLK CEN WEN A3 A2 A1 A0 DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9
+ DIN8 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 TEST_EN BIST_START
+ BIST_DONE BIST_FAIL BIST_ADDR3 BIST_ADDR2 BIST_ADDR1 BIST_ADDR0 VDD_CTRL VDD_ROW
+ VDD_ARRAY VDD_COL VDD_BIST VSS

* core
xcore CLK CEN WEN A3 A2 A1 A0 DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9 DIN8 DIN7 DIN6
+ DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 TEST_EN tcen twen ta3 ta2 ta1 ta0 td15
+ td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0 VDD_CTRL VDD_ROW
+ VDD_ARRAY VDD_COL VSS jerram_core

* self-test controller, routed
* It drives the core's test port; TEST_EN low holds it in reset.
xbist CLK TEST_EN BIST_START DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7
+ DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 tcen twen ta3 ta2 ta1 ta0 td15 td14 td13 td12
+ td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0 BIST_DONE BIST_FAIL BIST_ADDR3
+ BIST_ADDR2 BIST_ADDR1 BIST_ADDR0 VDD_BIST VSS jerram_bist_routed
.ends jerram_macro
