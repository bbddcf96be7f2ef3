* model_row: CLK to far-end RWL, replica bitline trip to DONE, and DONE to SAE, one read of row 15
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.csparam vdd_c = {vdd}
.param v_trip = 0.70
.csparam v_trip_c = {v_trip}

* supply: the corner's VDD through 2 ohm
vsup vdd_s 0 dc {vdd}
rsup vdd_s vdd 2

* pins: CLK through 200 ohm, a read of row 15 through 1 kohm
vin vdd_in 0 dc {vdd}
vclk clk_s 0 pwl(0 0 1.0n 0 1.1n {vdd})
rclk clk_s clk 200
rcen mcen 0 1k
rwen mwen vdd_in 1k
ra3 ma3 vdd_in 1k
ra2 ma2 vdd_in 1k
ra1 ma1 vdd_in 1k
ra0 ma0 vdd_in 1k
rdin md 0 1k

* control and decoder
xctrl clk mcen mwen ma3 ma2 ma1 ma0 md md md md md md md md md md md md md md md md
+ done al3 al2 al1 al0 dl15 dl14 dl13 dl12 dl11 dl10 dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ wclk rclk pre_b we sae vdd 0 jerram_ctrl
xrowdec al3 al2 al1 al0 wclk rclk wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7
+ wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7
+ rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd 0 jerram_rowdec

* the drawn array as the wordlines' load, its data bitlines held at VDD
xarray wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1
+ wwl0 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rwl_rep rbl_rep vdd 0 jerram_array

* replica periphery
xrep rclk pre_b rwl_rep rbl_rep done vdd 0 jerram_replica

* column periphery loads on PRE_B and SAE
* Each of the 16 drawn data columns' PRE_B run and precharge gates (3.6 fF) and SAE run and
* latch enable (4.0 fF, extracted) is lumped here, so the control drives its real loads.
cpre_cols pre_b 0 57.6f
csae_cols sae 0 64f

.ic v(rbl_rep)={vdd} v(xrep.xcol.xsense_q)=0 v(xrep.xcol.xsense_qb)={vdd}
.save v(clk) v(rwl15) v(rwl_rep) v(rbl_rep) v(done) v(sae)
.control
set num_threads=1
tran 10p 5n 0 50p
let vmid = 0.5 * vdd_c
let tend = time[length(time) - 1]

* crossings: every one must be found
meas tran t_clk when v(clk)=$&vmid rise=1
meas tran t_rwl when v(rwl15)=$&vmid rise=1
meas tran t_rwl_rep when v(rwl_rep)=$&vmid rise=1
meas tran t_trip when v(rbl_rep)=$&v_trip_c fall=1
meas tran t_done when v(done)=$&vmid rise=1
meas tran t_sae when v(sae)=$&vmid rise=1
let v_lo = 0.1 * vdd_c
let v_hi = 0.9 * vdd_c
meas tran t_sae_10 when v(sae)=$&v_lo rise=1
meas tran t_sae_90 when v(sae)=$&v_hi rise=1

let t_clk_rwl = t_rwl - t_clk
let t_rep_rwl = t_rwl_rep - t_rwl
let t_det = t_done - t_trip
let t_done_sae = t_sae - t_done
let t_sae_edge = t_sae_90 - t_sae_10
if tend ge 4.999n
  echo "t_clk_rwl = $&t_clk_rwl"
  echo "t_rep_rwl = $&t_rep_rwl"
  echo "t_det = $&t_det"
  echo "t_done_sae = $&t_done_sae"
  echo "t_sae_edge = $&t_sae_edge"
else
  echo "model_row: run stopped early at $&tend s"
end
.endc
.end
