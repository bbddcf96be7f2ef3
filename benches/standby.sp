* standby: leakage of jerram_macro (the core and its routed controller), CLK stopped low, CEN high, TEST_EN low
.csparam vdd_c = {vdd}
.include $ROOT/cells/jerram_core.sp
.include $ROOT/build/flow/jerram_bist_routed.sp
.include $ROOT/cells/jerram_macro.sp

* supply
* The corner's VDD through 2 ohm, no disturbance; one node feeds the five supply pins,
* each through its own 0 V source.
vsup vdd_s 0 dc {vdd}
rsup vdd_s vdd 2
vpin_ctrl  vdd vdd_ctrl  0
vpin_row   vdd vdd_row   0
vpin_array vdd vdd_array 0
vpin_col   vdd vdd_col   0
vpin_bist  vdd vdd_bist  0

* macro under test
* The stimulus holds TEST_EN low, which keeps the self-test controller in reset.
xmacro clk cen wen a3 a2 a1 a0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6
+ din5 din4 din3 din2 din1 din0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 test_en bist_start bist_done bist_fail
+ bist_addr3 bist_addr2 bist_addr1 bist_addr0 vdd_ctrl vdd_row vdd_array vdd_col vdd_bist 0
+ jerram_macro
rbist_start bist_start 0 {r_in}

* status loads
cbist_done  bist_done  0 20f
cbist_fail  bist_fail  0 20f
cbist_addr3 bist_addr3 0 20f
cbist_addr2 bist_addr2 0 20f
cbist_addr1 bist_addr1 0 20f
cbist_addr0 bist_addr0 0 20f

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

* stored words and pins
* PWL sources with 100 ps edges: CLK through 200 ohm, every other pin through 1 kohm.
* Row a holds word(a), set with .ic on every data cell's Q and QB; the operating point
* holds them there, then two idle cycles (CEN high) settle the control and CLK stays low.
.include $ROOT/tests/cases/standby_state.inc
.param r_clk = 200
.param r_in = 1k
.include $ROOT/tests/cases/standby_stimulus.inc

.save i(vsup) i(vpin_ctrl) i(vpin_row) i(vpin_array) i(vpin_col) i(vpin_bist)
.control
set num_threads=1
* step limit 200 ps: after the idle cycles nothing switches; the figure is a settled average
tran 10p 350.0n 0 200p

* end of run
let npts = length(time)
let t_stop = time[npts - 1]
let reached_end = t_stop ge stimulus_end - 1p

* stored state at the end
* idd_ua is the leakage of the pattern only if every cell still holds its word. The
* state file names the extracted array's nodes (xc_r0_c0_q), or the schematic's
* (xc_r0_c0.q) when written with --names schematic, and says which in drawn_names.
if drawn_names
  set sep = "_"
else
  set sep = "."
end
let state_errors = 0
let last = npts - 1
let r = 0
while r < 16
  let word_stored = stored_word_$&r
  let weight = 1
  let c = 0
  while c < 16
    let expected = floor(word_stored / weight) - 2 * floor(word_stored / (2 * weight))
    let q = v(xmacro.xcore.xarray.xc_r{$&r}_c{$&c}{$sep}q)
    let q_end = q[$&last]
    let state_errors = state_errors + expected * (q_end lt 0.7 * vdd_c) + (1 - expected) * (q_end gt 0.3 * vdd_c)
    let weight = 2 * weight
    let c = c + 1
  end
  let r = r + 1
end

* mean currents over the last 100 ns
* A transient after settling, never an operating point. Each block's supply pin has
* its own 0 V source: ctrl (test mux and control), row (decoder and wordline
* drivers), array (the 272 cells), col (16 columns and the replica periphery),
* bist (the routed controller, fill included).
meas tran isup avg i(vsup) from=250.0n to=350.0n
meas tran ictrl avg i(vpin_ctrl) from=250.0n to=350.0n
meas tran irow avg i(vpin_row) from=250.0n to=350.0n
meas tran iarray avg i(vpin_array) from=250.0n to=350.0n
meas tran icol avg i(vpin_col) from=250.0n to=350.0n
meas tran ibist avg i(vpin_bist) from=250.0n to=350.0n
let idd_ua = -isup * 1e6
let idd_ctrl_ua = ictrl * 1e6
let idd_row_ua = irow * 1e6
let idd_array_ua = iarray * 1e6
let idd_col_ua = icol * 1e6
let idd_bist_ua = ibist * 1e6

* figures
if reached_end and (state_errors eq 0)
  echo "idd_ua = $&idd_ua"
  echo "idd_ctrl_ua = $&idd_ctrl_ua"
  echo "idd_row_ua = $&idd_row_ua"
  echo "idd_array_ua = $&idd_array_ua"
  echo "idd_col_ua = $&idd_col_ua"
  echo "idd_bist_ua = $&idd_bist_ua"
else
  let t_stop_ns = t_stop * 1e9
  echo "standby: $&state_errors cells lost their word, run ended at $&t_stop_ns ns: no figures"
end
.endc
.end
