* wl_edge: wordline rise (10-90%) of the row decoder into a row of the array
.param tr = 100p
vdd vdd 0 dc {vdd}

* address 15: the row farthest from the column periphery
va3 a3 0 dc {vdd}
va2 a2 0 dc {vdd}
va1 a1 0 dc {vdd}
va0 a0 0 dc {vdd}

* phases from the control's drivers: 100 ps edges through 200 ohm
vwclk wclk_s 0 pwl(0 0 1n 0 '1n+tr' {vdd} 4n {vdd} '4n+tr' 0)
rwclk wclk_s wclk 200
vrclk rclk_s 0 pwl(0 0 6n 0 '6n+tr' {vdd} 9n {vdd} '9n+tr' 0)
rrclk rclk_s rclk 200

xrowdec a3 a2 a1 a0 wclk rclk
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ vdd 0 jerram_rowdec

* the whole array as the load: a write of 0 on the written row, read bitlines precharged
xarray wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb
+ rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl
+ rwl_rep rbl vdd 0 jerram_array
vwbl wbl 0 dc 0
vwblb wblb 0 dc {vdd}
vrbl rbl 0 dc {vdd}
vrwl_rep rwl_rep 0 dc 0

.csparam vdd_c = {vdd}
.save v(wwl15) v(rwl15)

.control
set num_threads=1
tran 5p 10n 0 20p
let v10 = 0.1 * vdd_c
let v90 = 0.9 * vdd_c
meas tran t_wwl_rise trig v(wwl15) val=$&v10 rise=1 targ v(wwl15) val=$&v90 rise=1
meas tran t_rwl_rise trig v(rwl15) val=$&v10 rise=1 targ v(rwl15) val=$&v90 rise=1
let wwl_rise_ps = t_wwl_rise * 1e12
let rwl_rise_ps = t_rwl_rise * 1e12
echo "wwl_rise_ps = $&wwl_rise_ps"
echo "rwl_rise_ps = $&rwl_rise_ps"
.endc
.end
