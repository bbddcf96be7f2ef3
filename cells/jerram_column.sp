* jerram_column: one data column's periphery, drawn once on the array's column pitch
* SO is a port because the replica's DONE buffer hangs on it.
.subckt jerram_column PRE_B WE SAE D WBL WBLB RBL SO DOUT VDD VSS
xpre   PRE_B RBL WBL WBLB SO VDD VSS jerram_pre
xwdrv  D WE WBL WBLB VDD VSS jerram_wdrv
xsense RBL SAE SO DOUT VDD VSS jerram_sense
.ends jerram_column
