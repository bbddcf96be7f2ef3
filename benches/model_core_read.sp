* model_core_read: CLK rise to DOUT of one read of row 15 on the whole core, stored state set by .ic
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include SIGNOFF_ROOT/cells/jerram_core.sp
.csparam vdd_c = {vdd}
.param v_trip = 0.70
.csparam v_trip_c = {v_trip}

* supply: the corner's VDD through 2 ohm, one node for the four supply pins
vsup vdd_s 0 dc {vdd}
rsup vdd_s vdd 2

* pins: CLK through 200 ohm, a read of row 15 through 1 kohm, test port idle
vin vdd_in 0 dc {vdd}
vclk clk_s 0 pwl(0 0 1.0n 0 1.1n {vdd})
rclk clk_s clk 200
rcen cen 0 1k
rwen wen vdd_in 1k
ra3 a3 vdd_in 1k
ra2 a2 vdd_in 1k
ra1 a1 vdd_in 1k
ra0 a0 vdd_in 1k
rdin din 0 1k
rtest test_en 0 1k
rtcen tcen vdd_in 1k
rtport tport 0 1k

* macro under test
xcore clk cen wen a3 a2 a1 a0 din din din din din din din din din din din din din din din
+ din dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3
+ dout2 dout1 dout0 test_en tcen tcen tport tport tport tport tport tport tport tport tport
+ tport tport tport tport tport tport tport tport tport tport tport vdd vdd vdd vdd 0
+ jerram_core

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

* stored words and the output latches
* Row 15 holds word_read; every other row holds its complement, and each output latch
* holds the complement too, so every DOUT bit changes and no leaking cell helps a read.
.include model_core_state.inc

* operating point guess
* The typical corner's operating point as .nodeset lines lets the direct Newton step
* converge without gmin stepping; the .ic lines above still win on their nodes.
.include SIGNOFF_ROOT/tests/cases/model_core_read_nodeset.inc

.save v(clk) v(xcore.rwl15) v(xcore.rbl_rep) v(xcore.done) v(xcore.sae)
.save v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8)
.save v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.control
set num_threads=1
tran 10p 6n 0 50p
let vmid = 0.5 * vdd_c
let tend = time[length(time) - 1]

* path crossings
meas tran t_clk when v(clk)=$&vmid rise=1
meas tran t_rwl when v(xcore.rwl15)=$&vmid rise=1
meas tran t_trip when v(xcore.rbl_rep)=$&v_trip_c fall=1
meas tran t_done when v(xcore.done)=$&vmid rise=1
meas tran t_sae when v(xcore.sae)=$&vmid rise=1

* slowest DOUT bit
* A measure that fails keeps the -1 it was given and counts as a missing edge.
let missing = 0
let t_dout = 0
let weight = 1
let b = 0
while b < 16
  let expected = floor(word_read / weight) - 2 * floor(word_read / (2 * weight))
  let t_bit_{$&b} = -1
  if expected
    meas tran t_bit_{$&b} when v(dout{$&b})=$&vmid rise=1
  else
    meas tran t_bit_{$&b} when v(dout{$&b})=$&vmid fall=1
  end
  let t_bit = t_bit_{$&b}
  let missing = missing + (t_bit lt 0)
  if t_bit gt t_dout
    let t_dout = t_bit
  end
  let weight = 2 * weight
  let b = b + 1
end

let t_access = t_dout - t_clk
let t_clk_rwl = t_rwl - t_clk
let t_rep = t_trip - t_rwl
let t_det = t_done - t_trip
let t_done_sae = t_sae - t_done
let t_sae_dout = t_dout - t_sae
if (tend ge 5.999n) and (missing eq 0)
  echo "t_access = $&t_access"
  echo "t_clk_rwl = $&t_clk_rwl"
  echo "t_rep = $&t_rep"
  echo "t_det = $&t_det"
  echo "t_done_sae = $&t_done_sae"
  echo "t_sae_dout = $&t_sae_dout"
else
  echo "model_core_read: $&missing DOUT edges not found, run ended at $&tend s"
end
.endc
.end
