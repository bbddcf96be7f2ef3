* startup: jerram_core powering up with CLK low and CEN high, then one write and one read
.csparam vdd_c = {vdd}
.include $ROOT/cells/jerram_core.sp

* Gear integration: behind its 2 ohm source the supply node carries the drawn blocks' supply
* capacitance, and trapezoidal steps rang there until the step collapsed ("timestep too
* small" at node vdd, power at tt and startup at ss, notes/supply-node-gear.md).
.option method=gear

* supply
* 0 to the corner's VDD in 1000 ns through 2 ohm, all four supply pins on one node.
vsup vdd_s 0 pwl(0 0 1000n {vdd})
rsup vdd_s vdd 2

* macro under test
xcore clk cen wen a3 a2 a1 a0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6
+ din5 din4 din3 din2 din1 din0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 test_en tcen twen ta3 ta2 ta1 ta0 td15
+ td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0 vdd vdd
+ vdd vdd 0 jerram_core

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

* pins and expected word
* PWL sources with 100 ps edges: CLK through 200 ohm, every other pin through 1 kohm.
* CLK stays low and every input holds the complement of its write-cycle value (CEN
* high), high levels following VDD up the ramp. After a 20 ns settle, a write of
* word(5) to address 5 and a read of it.
.param r_clk = 200
.param r_in = 1k
.include $ROOT/tests/cases/startup_stimulus.inc

.save v(xcore.wwl0) v(xcore.wwl1) v(xcore.wwl2) v(xcore.wwl3) v(xcore.wwl4) v(xcore.wwl5) v(xcore.wwl6) v(xcore.wwl7)
.save v(xcore.wwl8) v(xcore.wwl9) v(xcore.wwl10) v(xcore.wwl11) v(xcore.wwl12) v(xcore.wwl13) v(xcore.wwl14) v(xcore.wwl15)
.save v(xcore.rwl0) v(xcore.rwl1) v(xcore.rwl2) v(xcore.rwl3) v(xcore.rwl4) v(xcore.rwl5) v(xcore.rwl6) v(xcore.rwl7)
.save v(xcore.rwl8) v(xcore.rwl9) v(xcore.rwl10) v(xcore.rwl11) v(xcore.rwl12) v(xcore.rwl13) v(xcore.rwl14) v(xcore.rwl15)
.save v(xcore.rbl0) v(xcore.rbl1) v(xcore.rbl2) v(xcore.rbl3) v(xcore.rbl4) v(xcore.rbl5) v(xcore.rbl6) v(xcore.rbl7)
.save v(xcore.rbl8) v(xcore.rbl9) v(xcore.rbl10) v(xcore.rbl11) v(xcore.rbl12) v(xcore.rbl13) v(xcore.rbl14) v(xcore.rbl15)
.save v(xcore.wbl0) v(xcore.wbl1) v(xcore.wbl2) v(xcore.wbl3) v(xcore.wbl4) v(xcore.wbl5) v(xcore.wbl6) v(xcore.wbl7)
.save v(xcore.wbl8) v(xcore.wbl9) v(xcore.wbl10) v(xcore.wbl11) v(xcore.wbl12) v(xcore.wbl13) v(xcore.wbl14) v(xcore.wbl15)
.save v(xcore.wblb0) v(xcore.wblb1) v(xcore.wblb2) v(xcore.wblb3) v(xcore.wblb4) v(xcore.wblb5) v(xcore.wblb6) v(xcore.wblb7)
.save v(xcore.wblb8) v(xcore.wblb9) v(xcore.wblb10) v(xcore.wblb11) v(xcore.wblb12) v(xcore.wblb13) v(xcore.wblb14) v(xcore.wblb15)
.save v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8)
.save v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.control
set num_threads=1
* step limit 250 ps throughout: with 1 ns or 500 ps the solver stopped at ss -40 C
* ("timestep too small" at 694 to 736 ns, notes/sim-step-limit.md)
tran 100p 1070.0n 0 250p

* end of run
let npts = length(time)
let t_stop = time[npts - 1]
let reached_end = t_stop ge stimulus_end - 1p

* check points
* The ramp and settle end 10 ns before the first CLK rise; the bitlines are checked
* 1 ns before it and the read's DOUT 6 ns after the read's CLK rise.
let t_settled = first_rise - 10n
let settled = floor(mean(time lt t_settled) * npts) - 1
let t_check = first_rise - 1n
let before_write = floor(mean(time lt t_check) * npts) - 1
let t_check = read_at_0 + 6n
let strobe = floor(mean(time lt t_check) * npts) - 1

* faults
* A wordline (near end) above 0.3 V, about an NMOS threshold, during the ramp and
* settle; a bitline below 90% VDD before the write; a wrong DOUT bit on the read.
let faults = 0
let weight = 1
let line = 0
while line < 16
  let high = vecmax(v(xcore.wwl{$&line})[0,$&settled])
  let faults = faults + (high gt 0.3)
  let high = vecmax(v(xcore.rwl{$&line})[0,$&settled])
  let faults = faults + (high gt 0.3)
  let level = v(xcore.rbl{$&line})[$&before_write]
  let faults = faults + (level lt 0.9 * vdd_c)
  let level = v(xcore.wbl{$&line})[$&before_write]
  let faults = faults + (level lt 0.9 * vdd_c)
  let level = v(xcore.wblb{$&line})[$&before_write]
  let faults = faults + (level lt 0.9 * vdd_c)
  let expected = floor(read_word_0 / weight) - 2 * floor(read_word_0 / (2 * weight))
  let level = v(dout{$&line})[$&strobe]
  let faults = faults + expected * (level lt 0.7 * vdd_c) + (1 - expected) * (level gt 0.3 * vdd_c)
  let weight = 2 * weight
  let line = line + 1
end

* figures
if reached_end
  echo "faults = $&faults"
else
  let t_stop_ns = t_stop * 1e9
  echo "startup stopped at $&t_stop_ns ns, before the end of its stimulus: no figures"
end
.endc
.end
