* macro_rw: bit errors and extra DOUT transitions of jerram_core at 50 MHz on a disturbed supply
.param vdist = 0.12
.param tdist = 0
.csparam vdd_c = {vdd}
.include $ROOT/cells/jerram_core.sp

* supply
* The corner's VDD through 2 ohm plus a {vdist} p-p square at 130 MHz (200 ps edges,
* phase {tdist}); one node feeds the four supply pins, each through its own 0 V source.
vsup vdd_dc 0 dc {vdd}
vdist vdd_s vdd_dc pulse({-vdist/2} {vdist/2} {tdist} 200p 200p 3.6462n 7.6923n)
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

* pins and expected words
* PWL sources with 100 ps edges: CLK through 200 ohm, every other pin through 1 kohm.
* Every input is valid only from 0.5 ns before to 0.3 ns after each CLK rise and holds
* its complement otherwise, so a latch that opens late or closes early sees wrong data.
* 16 writes of word(a), 16 reads, then read 3, write 9, idle (CEN high, WEN low), read 9.
.param r_clk = 200
.param r_in = 1k
.include $ROOT/tests/cases/macro_rw_stimulus.inc

.save v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8)
.save v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.control
set num_threads=1
let vhi = 0.7 * vdd_c
let vlo = 0.3 * vdd_c
let vmid = 0.5 * vdd_c
* step limit 50 ps (the truncation-error control takes finer steps on every edge); a
* 100 ps limit stopped once on "timestep too small" (notes/sim-step-limit.md)
tran 10p 730.0n 0 50p

* end of run
* A run that stopped early would hand its last point to every later strobe: the
* figures are printed only when the run reached the end of the stimulus.
let npts = length(time)
let t_stop = time[npts - 1]
let reached_end = t_stop ge stimulus_end - 1p

* reads and strobe points
* A strobe takes the last time point before its time (6.0 and 19.5 ns after the read's
* CLK rise); the step is at most 50 ps.
let read_at = vector(reads)
let read_address = vector(reads)
let read_word = vector(reads)
let strobe_early = vector(reads)
let strobe_late = vector(reads)
let k = 0
while k < reads
  let read_at[k] = read_at_$&k
  let read_address[k] = read_address_$&k
  let read_word[k] = read_word_$&k
  let t_strobe = read_at[k] + 6.0n
  let strobe_early[k] = floor(mean(time lt t_strobe) * npts) - 1
  let t_strobe = read_at[k] + 19.5n
  let strobe_late[k] = floor(mean(time lt t_strobe) * npts) - 1
  let k = k + 1
end
let count_from = floor(mean(time lt (first_rise - 1n)) * npts)
let last = npts - 1
let before_last = npts - 2

* DOUT check, bit by bit
* A 1 must be above 0.7 VDD and a 0 below 0.3 VDD at both strobes. Crossings of VDD/2
* from 1 ns before the first CLK rise beyond the changes the reads ask for are extra
* transitions; a missed change is a bit error.
let bit_errors = 0
let bits_checked = 0
let dout_extra_transitions = 0
let word_read = vector(reads) * 0
let weight = 1
let b = 0
while b < 16
  let wave = v(dout{$&b})
  let expected = floor(read_word / weight) - 2 * floor(read_word / (2 * weight))
  let k = 0
  while k < reads
    let index = strobe_early[k]
    let level = wave[$&index]
    let bit_errors = bit_errors + expected[k] * (level lt vhi) + (1 - expected[k]) * (level gt vlo)
    let word_read[k] = word_read[k] + (level gt vmid) * weight
    let index = strobe_late[k]
    let level = wave[$&index]
    let bit_errors = bit_errors + expected[k] * (level lt vhi) + (1 - expected[k]) * (level gt vlo)
    let bits_checked = bits_checked + 2
    let k = k + 1
  end

  let high = wave gt vmid
  let changes = abs(high[1,$&last] - high[0,$&before_last])
  * mean times length is a float: round it to the count (it once left 1.8e-15)
  let crossings = floor(mean(changes[$&count_from,$&before_last]) * length(changes[$&count_from,$&before_last]) + 0.5)
  let previous = high[$&count_from]
  let asked = 0
  let k = 0
  while k < reads
    let asked = asked + abs(expected[k] - previous)
    let previous = expected[k]
    let k = k + 1
  end
  if crossings > asked
    let dout_extra_transitions = dout_extra_transitions + crossings - asked
  end
  let weight = 2 * weight
  let b = b + 1
end

* figures
* Each read's word at the 6.0 ns strobe, for the demo's table (make demo).
if reached_end
  let k = 0
  while k < reads
    let t_ns = floor(read_at[k] * 1e9 + 0.5)
    let address = read_address[k]
    let word_expected = read_word[k]
    let word_got = word_read[k]
    echo "read at $&t_ns ns: address $&address, expected $&word_expected, read $&word_got"
    let k = k + 1
  end
  echo "bit_errors = $&bit_errors"
  echo "bits_checked = $&bits_checked"
  echo "dout_extra_transitions = $&dout_extra_transitions"
else
  let t_stop_ns = t_stop * 1e9
  echo "macro_rw stopped at $&t_stop_ns ns, before the end of its stimulus: no figures"
end
.endc
.end
