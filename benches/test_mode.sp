* test_mode: jerram_macro's routed self-test controller finds a cell stuck at 1 at its address
.csparam vdd_c = {vdd}
.include $ROOT/cells/jerram_core.sp
.include $ROOT/build/flow/jerram_bist_routed.sp
.include $ROOT/cells/jerram_macro.sp

* supply
* The corner's VDD through 2 ohm, no disturbance; one node feeds the macro's five supply
* pins, each through its own 0 V source.
vsup vdd_s 0 dc {vdd}
rsup vdd_s vdd 2
vpin_ctrl  vdd vdd_ctrl  0
vpin_row   vdd vdd_row   0
vpin_array vdd vdd_array 0
vpin_col   vdd vdd_col   0
vpin_bist  vdd vdd_bist  0

* clock and test controls
* CLK at 50 MHz, 10 ns high and low, 100 ps edges through 200 ohm, first rise at 10 ns.
* TEST_EN is low at the operating point, so the controller starts in reset, and rises
* at 5 ns. BIST_START steps up at 65 ns, mid low phase: the reset is released at the
* second CLK fall (40 ns) and the rise of 50 ns samples BIST_START low.
vclk clk_s 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_s clk 200
vtest_en test_en_s 0 pwl(0 0 4.95n 0 5.05n {vdd})
rtest_en test_en_s test_en 1k
vstart bist_start_s 0 pwl(0 0 64.95n 0 65.05n {vdd})
rstart bist_start_s bist_start 1k

* functional pins held
* CEN and WEN high, A and DIN low, each through its own 1 kohm.
vhigh pin_high 0 dc {vdd}
vlow  pin_low  0 dc 0
rcen  pin_high cen 1k
rwen  pin_high wen 1k
ra3   pin_low a3 1k
ra2   pin_low a2 1k
ra1   pin_low a1 1k
ra0   pin_low a0 1k
rdin15 pin_low din15 1k
rdin14 pin_low din14 1k
rdin13 pin_low din13 1k
rdin12 pin_low din12 1k
rdin11 pin_low din11 1k
rdin10 pin_low din10 1k
rdin9  pin_low din9  1k
rdin8  pin_low din8  1k
rdin7  pin_low din7  1k
rdin6  pin_low din6  1k
rdin5  pin_low din5  1k
rdin4  pin_low din4  1k
rdin3  pin_low din3  1k
rdin2  pin_low din2  1k
rdin1  pin_low din1  1k
rdin0  pin_low din0  1k

* macro under test
xmacro clk cen wen a3 a2 a1 a0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6
+ din5 din4 din3 din2 din1 din0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 test_en bist_start bist_done bist_fail
+ bist_addr3 bist_addr2 bist_addr1 bist_addr0 vdd_ctrl vdd_row vdd_array vdd_col vdd_bist 0
+ jerram_macro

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

* stored words
* Row a holds word(a) of the standby bench, set with .ic on every data cell's Q and QB
* (the drawn array's node names).
.include $ROOT/tests/cases/standby_state.inc

* stuck cell: word 1, bit 5
* Q starts at 1 and is held there by a source through 100 ohm, which the write driver
* and the access pair cannot pull down, so the first element's w0 leaves a 1 behind.
vstuck stuck_s 0 dc {vdd}
rstuck stuck_s xmacro.xcore.xarray.xc_r1_c5_q 100
.csparam stuck_word = 1
.csparam stuck_bit = 5

.save v(xmacro.tcen) v(xmacro.twen) v(xmacro.ta3) v(xmacro.ta2) v(xmacro.ta1) v(xmacro.ta0)
.save v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8)
.save v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.save v(bist_done) v(bist_fail) v(bist_addr3) v(bist_addr2) v(bist_addr1) v(bist_addr0)
.save v(xmacro.xcore.xarray.xc_r1_c5_q)
.control
set num_threads=1
* run length
* The rise of 70 ns samples BIST_START high and the fall of 80 ns starts the run: the
* 16 writes of w0 launch at the falls 80 to 380 ns, then r0 of word 0, w1 of word 0 and
* r0 of word 1, compared at the fall of 460 ns. The run goes on to 490 ns, so that one
* more cycle of start latency would still be seen.
let t_end = 490n
let period = 20n
* step limit 50 ps, as in macro_rw (notes/sim-step-limit.md)
tran 10p 490n 0 50p
* the saved nodes, for a look at the run afterwards (in the run's own folder)
write test_mode.raw

* end of run
let npts = length(time)
let t_stop = time[npts - 1]
let reached_end = t_stop ge t_end - 1p
let last = npts - 1
let vhi = 0.7 * vdd_c
let vlo = 0.3 * vdd_c
let vmid = 0.5 * vdd_c

* reads seen at the test port
* A read launched at one CLK fall is compared at the next: 200 ps before each fall the
* port still shows the read (TCEN low, TWEN high) and DOUT holds its word.
let reads = 0
let clean_reads_before_fail = 0
let first_bad_word = -1
let first_bad_read = -1
let undetermined = 0
let fail_fall_ns = -1
let falls = floor(t_stop / period)
let k = 1
while k le falls
  let t_sample = k * period - 200p
  let index = floor(mean(time lt t_sample) * npts) - 1
  let wave = v(bist_fail)
  if (wave[$&index] gt vmid) and (fail_fall_ns lt 0)
    let fail_fall_ns = floor((k - 1) * period * 1e9 + 0.5)
  end
  let wave = v(xmacro.tcen)
  let cen_level = wave[$&index]
  let wave = v(xmacro.twen)
  let wen_level = wave[$&index]
  if (cen_level lt vmid) and (wen_level gt vmid)
    let address = 0
    let weight = 1
    let b = 0
    while b < 4
      let wave = v(xmacro.ta{$&b})
      let level = wave[$&index]
      let address = address + (level gt vmid) * weight
      let weight = 2 * weight
      let b = b + 1
    end
    let word = 0
    let weight = 1
    let b = 0
    while b < 16
      let wave = v(dout{$&b})
      let level = wave[$&index]
      let word = word + (level gt vmid) * weight
      let undetermined = undetermined + (level gt vlo) * (level lt vhi)
      let weight = 2 * weight
      let b = b + 1
    end
    let t_ns = floor(k * period * 1e9 + 0.5)
    echo "read compared at $&t_ns ns: word $&address, DOUT $&word (expected 0)"
    if (word ne 0) and (first_bad_read lt 0)
      let first_bad_word = address
      let first_bad_read = reads
    end
    if (word eq 0) and (first_bad_read lt 0)
      let clean_reads_before_fail = clean_reads_before_fail + 1
    end
    let reads = reads + 1
  end
  let k = k + 1
end

* controller outputs at the end
let wave = v(bist_fail)
let fail_level = wave[$&last]
let bist_fail = fail_level gt vmid
let undetermined = undetermined + (fail_level gt vlo) * (fail_level lt vhi)
let bist_addr = 0
let weight = 1
let b = 0
while b < 4
  let wave = v(bist_addr{$&b})
  let level = wave[$&last]
  let bist_addr = bist_addr + (level gt vmid) * weight
  let undetermined = undetermined + (level gt vlo) * (level lt vhi)
  let weight = 2 * weight
  let b = b + 1
end
let wave = v(xmacro.xcore.xarray.xc_r1_c5_q)
let stuck_q = wave[$&last] / vdd_c

* figures
* A run that stopped early, or an output or DOUT bit between 0.3 and 0.7 VDD at its
* sample, gives no figures.
if reached_end and (undetermined eq 0)
  echo "bist_fail = $&bist_fail"
  echo "bist_addr = $&bist_addr"
  echo "reads_compared = $&reads"
  echo "clean_reads_before_fail = $&clean_reads_before_fail"
  echo "first_bad_word = $&first_bad_word"
  echo "stuck_q_frac = $&stuck_q"
  echo "fail_fall_ns = $&fail_fall_ns"
else
  let t_stop_ns = t_stop * 1e9
  echo "test_mode: run ended at $&t_stop_ns ns with $&undetermined levels undetermined: no figures"
end
.endc
.end
