* rowdec_select: every address raises exactly its own WWL and RWL at the far end of the row
.param t_slot = 8n
.param tr = 100p
.csparam vdd_c = {vdd}
.csparam slot = {t_slot}

* supply
vsup vdd_s 0 dc {vdd}
rsup vdd_s vdd 2

* address from the control's latches: 1 kohm, 100 ps edges, counting 0 to 15, each value
* set 0.3 ns into its slot
va0 a0_s 0 pulse(0 {vdd} '1 * t_slot + 0.3n' {tr} {tr} '1 * t_slot - tr' '2 * t_slot')
va1 a1_s 0 pulse(0 {vdd} '2 * t_slot + 0.3n' {tr} {tr} '2 * t_slot - tr' '4 * t_slot')
va2 a2_s 0 pulse(0 {vdd} '4 * t_slot + 0.3n' {tr} {tr} '4 * t_slot - tr' '8 * t_slot')
va3 a3_s 0 pulse(0 {vdd} '8 * t_slot + 0.3n' {tr} {tr} '8 * t_slot - tr' '16 * t_slot')
ra0 a0_s a0 1k
ra1 a1_s a1 1k
ra2 a2_s a2 1k
ra3 a3_s a3 1k

* phases from the control's drivers: 200 ohm, 100 ps edges, 2 ns pulses in every slot
vwclk wclk_s 0 pulse(0 {vdd} 2n {tr} {tr} '2n - tr' {t_slot})
vrclk rclk_s 0 pulse(0 {vdd} 5n {tr} {tr} '2n - tr' {t_slot})
rwclk wclk_s wclk 200
rrclk rclk_s rclk 200

* decoder under test
xrowdec a3 a2 a1 a0 wclk rclk
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ vdd 0 jerram_rowdec

* A row of the drawn array as three RC sections: wire capacitance from its extraction
* (117.3 um, 17 cells), resistance at 0.5 ohm/um as the extraction carries none, and the
* cells' gate load. The gate load is the charge that a 0 to VDD gate ramp in 100 ps drew
* at tt 27 C in a one-transistor ngspice run, drain and source held where the channel
* forms: 0.51 fF a write access gate (two a cell), 0.68 fF the read NMOS and 0.29 fF the
* read PMOS (0.48, 0.64 and 0.26 fF at ss -40 C).
.subckt wordline near far cw=27.8f cg=17.4f
r1 near n1 19.55
r2 n1 n2 19.55
r3 n2 far 19.55
c1 n1 0 '(cw + cg) / 3'
c2 n2 0 '(cw + cg) / 3'
c3 far 0 '(cw + cg) / 3'
.ends wordline

* write wordlines: 27.8 fF wire, 17 x 2 x 0.51 fF gates
xwwl0 wwl0 wwl_f0 wordline
xwwl1 wwl1 wwl_f1 wordline
xwwl2 wwl2 wwl_f2 wordline
xwwl3 wwl3 wwl_f3 wordline
xwwl4 wwl4 wwl_f4 wordline
xwwl5 wwl5 wwl_f5 wordline
xwwl6 wwl6 wwl_f6 wordline
xwwl7 wwl7 wwl_f7 wordline
xwwl8 wwl8 wwl_f8 wordline
xwwl9 wwl9 wwl_f9 wordline
xwwl10 wwl10 wwl_f10 wordline
xwwl11 wwl11 wwl_f11 wordline
xwwl12 wwl12 wwl_f12 wordline
xwwl13 wwl13 wwl_f13 wordline
xwwl14 wwl14 wwl_f14 wordline
xwwl15 wwl15 wwl_f15 wordline

* read wordlines: 22.4 fF wire, 17 x (0.68 + 0.29) fF gates
xrwl0 rwl0 rwl_f0 wordline cw=22.4f cg=16.5f
xrwl1 rwl1 rwl_f1 wordline cw=22.4f cg=16.5f
xrwl2 rwl2 rwl_f2 wordline cw=22.4f cg=16.5f
xrwl3 rwl3 rwl_f3 wordline cw=22.4f cg=16.5f
xrwl4 rwl4 rwl_f4 wordline cw=22.4f cg=16.5f
xrwl5 rwl5 rwl_f5 wordline cw=22.4f cg=16.5f
xrwl6 rwl6 rwl_f6 wordline cw=22.4f cg=16.5f
xrwl7 rwl7 rwl_f7 wordline cw=22.4f cg=16.5f
xrwl8 rwl8 rwl_f8 wordline cw=22.4f cg=16.5f
xrwl9 rwl9 rwl_f9 wordline cw=22.4f cg=16.5f
xrwl10 rwl10 rwl_f10 wordline cw=22.4f cg=16.5f
xrwl11 rwl11 rwl_f11 wordline cw=22.4f cg=16.5f
xrwl12 rwl12 rwl_f12 wordline cw=22.4f cg=16.5f
xrwl13 rwl13 rwl_f13 wordline cw=22.4f cg=16.5f
xrwl14 rwl14 rwl_f14 wordline cw=22.4f cg=16.5f
xrwl15 rwl15 rwl_f15 wordline cw=22.4f cg=16.5f

.save v(wwl_f0) v(wwl_f1) v(wwl_f2) v(wwl_f3) v(wwl_f4) v(wwl_f5) v(wwl_f6) v(wwl_f7)
.save v(wwl_f8) v(wwl_f9) v(wwl_f10) v(wwl_f11) v(wwl_f12) v(wwl_f13) v(wwl_f14) v(wwl_f15)
.save v(rwl_f0) v(rwl_f1) v(rwl_f2) v(rwl_f3) v(rwl_f4) v(rwl_f5) v(rwl_f6) v(rwl_f7)
.save v(rwl_f8) v(rwl_f9) v(rwl_f10) v(rwl_f11) v(rwl_f12) v(rwl_f13) v(rwl_f14) v(rwl_f15)

.control
set num_threads=1
let t_end = 16 * slot
tran 5p $&t_end 0 50p
let v10 = 0.1 * vdd_c
let v90 = 0.9 * vdd_c

* end of run
let npts = length(time)
let t_stop = time[npts - 1]
let reached_end = t_stop ge t_end - 1p

* every address, each phase: its line high late in the pulse and low 0.8 ns after it,
* every other line below 0.1 VDD from the slot's start (address change included) to then
* A measure that fails keeps its sentinel, counts as missing and voids the figure.
let wrong = 0
let missing = 0
let a = 0
while a < 16
  let t_slot_start = a * slot
  let p = 0
  while p < 2
    if p eq 0
      let t_from = t_slot_start
      let t_high = t_slot_start + 3.9e-9
      let t_low = t_slot_start + 4.9e-9
    else
      let t_from = t_slot_start + 4.9e-9
      let t_high = t_slot_start + 6.9e-9
      let t_low = t_slot_start + 7.9e-9
    end
    let line = 0
    while line < 32
      let row = line - 16 * floor(line / 16)
      if line lt 16
        setcs node = wwl_f
      else
        setcs node = rwl_f
      end
      if (row eq a) and (floor(line / 16) eq p)
        let v_high = -10
        let v_low = 10
        meas tran v_high find v($node{$&row}) at=$&t_high
        meas tran v_low find v($node{$&row}) at=$&t_low
        let missing = missing + (v_high lt -1) + (v_low gt 9)
        let wrong = wrong + (v_high le v90) + (v_low ge v10)
      else
        let v_peak = 10
        meas tran v_peak max v($node{$&row}) from=$&t_from to=$&t_low
        let missing = missing + (v_peak gt 9)
        let wrong = wrong + (v_peak ge v10)
      end
      let line = line + 1
    end
    let p = p + 1
  end
  let a = a + 1
end

* far-end rise of the last row, address 15
let t_wwl_rise = -1
let t_rwl_rise = -1
let t_w15 = 15 * slot + 1.5e-9
let t_r15 = 15 * slot + 4.5e-9
meas tran t_wwl_rise trig v(wwl_f15) val=$&v10 rise=1 td=$&t_w15 targ v(wwl_f15) val=$&v90 rise=1 td=$&t_w15
meas tran t_rwl_rise trig v(rwl_f15) val=$&v10 rise=1 td=$&t_r15 targ v(rwl_f15) val=$&v90 rise=1 td=$&t_r15

* figures
if reached_end and (missing eq 0)
  echo "wrong_lines = $&wrong"
  if (t_wwl_rise gt 0) and (t_rwl_rise gt 0)
    let wwl_rise_ps = t_wwl_rise * 1e12
    let rwl_rise_ps = t_rwl_rise * 1e12
    echo "wwl_rise_ps = $&wwl_rise_ps"
    echo "rwl_rise_ps = $&rwl_rise_ps"
  end
else
  let t_stop_ns = t_stop * 1e9
  echo "rowdec_select: $&missing measures missing, run ended at $&t_stop_ns ns: no figure"
end
.endc
.end
