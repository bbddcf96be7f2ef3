* power: average supply power of jerram_core, alternating writes and reads at 50 MHz
.csparam vdd_c = {vdd}
.include $ROOT/cells/jerram_core.sp

* Gear integration: behind its 2 ohm source the supply node carries the drawn blocks' supply
* capacitance, and trapezoidal steps rang there until the step collapsed ("timestep too
* small" at node vdd, power at tt and startup at ss, notes/supply-node-gear.md).
.option method=gear

* supply
* The corner's VDD through 2 ohm, no disturbance; one node feeds the four supply pins,
* each through its own 0 V source.
vsup vdd_s 0 dc {vdd}
rsup vdd_s vdd 2
vpin_ctrl  vdd vdd_ctrl  0
vpin_row   vdd vdd_row   0
vpin_array vdd vdd_array 0
vpin_col   vdd vdd_col   0

* macro under test
xcore clk cen wen a3 a2 a1 a0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6
+ din5 din4 din3 din2 din1 din0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 test_en tcen twen ta3 ta2 ta1 ta0 td15
+ td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0 vdd_ctrl vdd_row
+ vdd_array vdd_col 0 jerram_core

* DOUT loads
cdout15 dout15 0 20f
cdout14 dout14 0 20f
cdout13 dout13 0 20f
cdout12 dout12 0 20f
cdout11 dout11 0 20f
cdout10 dout10 0 20f
cdout9  dout9  0 20f
cdout8  dout8  0 20f
cdout7  dout7  0 20f
cdout6  dout6  0 20f
cdout5  dout5  0 20f
cdout4  dout4  0 20f
cdout3  dout3  0 20f
cdout2  dout2  0 20f
cdout1  dout1  0 20f
cdout0  dout0  0 20f

* pins
* PWL sources with 100 ps edges: CLK through 200 ohm, every other pin through 1 kohm.
* Four warm-up cycles, then 8 cycles of write a, read a (address-unique words, each
* read word different from the one before). The mean over 8 cycles is within 1% of the mean
* over 20 (notes/power-cycles.md).
.param r_clk = 200
.param r_in = 1k
.include $ROOT/tests/cases/power_stimulus.inc

.save i(vsup) i(vpin_ctrl) i(vpin_row) i(vpin_array) i(vpin_col) v(dout0)
.control
set num_threads=1
* step limit 100 ps; the truncation-error control takes finer steps on every edge
tran 10p 250.0n 0 100p

* end of run
let npts = length(time)
let t_stop = time[npts - 1]
let reached_end = t_stop ge stimulus_end - 1p

* mean currents over the 8 measured cycles
* The source's current is negative when it delivers. The pins' source power is not
* counted, and the self-test controller is not part of this figure.
meas tran isup avg i(vsup) from=89.0n to=249.0n
meas tran ictrl avg i(vpin_ctrl) from=89.0n to=249.0n
meas tran irow avg i(vpin_row) from=89.0n to=249.0n
meas tran iarray avg i(vpin_array) from=89.0n to=249.0n
meas tran icol avg i(vpin_col) from=89.0n to=249.0n
let avg_uw = -isup * vdd_c * 1e6
let cycle_pj = avg_uw * 20.0 * 1e-3
let ctrl_uw = ictrl * vdd_c * 1e6
let row_uw = irow * vdd_c * 1e6
let array_uw = iarray * vdd_c * 1e6
let col_uw = icol * vdd_c * 1e6

* figures
if reached_end
  echo "avg_uw = $&avg_uw"
  echo "cycle_pj = $&cycle_pj"
  echo "ctrl_uw = $&ctrl_uw"
  echo "row_uw = $&row_uw"
  echo "array_uw = $&array_uw"
  echo "col_uw = $&col_uw"
else
  let t_stop_ns = t_stop * 1e9
  echo "power stopped at $&t_stop_ns ns, before the end of its stimulus: no figures"
end
.endc
.end
