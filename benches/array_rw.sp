* array_rw: every word of the array written and read back through its own lines
.param r_wl = 300
.param r_ctl = 300
.param r_bl = 2k
.csparam vdd_c = {vdd}

* supply
vsup vdd_s 0 dc {vdd}
rsup vdd_s vdd 2

* array under test
xarray wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl15 wbl14 wbl13 wbl12 wbl11 wbl10 wbl9 wbl8 wbl7 wbl6 wbl5 wbl4 wbl3 wbl2 wbl1 wbl0
+ wblb15 wblb14 wblb13 wblb12 wblb11 wblb10 wblb9 wblb8 wblb7 wblb6 wblb5 wblb4 wblb3 wblb2
+ wblb1 wblb0 rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1
+ rbl0 rwl_rep rbl_rep vdd 0 jerram_array

* read bitline precharge and load
* Bench drivers: a precharge switch sized as the column's (0.3/0.13 um P), and the
* sense inverter's gates (1.0/0.30 um P, four minimum N) as 3 fF. The array is the
* only block under test.
rpre_b pre_b_s pre_b {r_ctl}
xmpre0  rbl0  pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre1  rbl1  pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre2  rbl2  pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre3  rbl3  pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre4  rbl4  pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre5  rbl5  pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre6  rbl6  pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre7  rbl7  pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre8  rbl8  pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre9  rbl9  pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre10 rbl10 pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre11 rbl11 pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre12 rbl12 pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre13 rbl13 pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre14 rbl14 pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre15 rbl15 pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpre_rep rbl_rep pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
csense0  rbl0  0 3f
csense1  rbl1  0 3f
csense2  rbl2  0 3f
csense3  rbl3  0 3f
csense4  rbl4  0 3f
csense5  rbl5  0 3f
csense6  rbl6  0 3f
csense7  rbl7  0 3f
csense8  rbl8  0 3f
csense9  rbl9  0 3f
csense10 rbl10 0 3f
csense11 rbl11 0 3f
csense12 rbl12 0 3f
csense13 rbl13 0 3f
csense14 rbl14 0 3f
csense15 rbl15 0 3f

* replica wordline held off
vrwl_rep rwl_rep_s 0 dc 0
rrwl_rep rwl_rep_s rwl_rep {r_wl}

* wordlines and write bitlines
.include $ROOT/tests/cases/array_rw_stimulus.inc

.save v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9)
.save v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
.control
set num_threads=1
* Step limit a third of the 150 ps edges: with 100 ps the ff run stopped at node vdd
* (timestep too small) in its first cycle.
tran 10p $&stimulus_end 0 50p
let vmid = 0.5 * vdd_c

* end of run
let npts = length(time)
let t_stop = time[npts - 1]
let reached_end = t_stop ge stimulus_end - 1p

* every bit of every word
* RBL stays high when the cell holds 1. A measure that fails keeps its sentinel and
* counts as missing; the margin is the closest RBL came to VDD/2 at a strobe.
let errors = 0
let missing = 0
let margin = vdd_c
let a = 0
while a < reads
  let t_strobe = read_at_$&a
  let word_expected = read_word_$&a
  let weight = 1
  let b = 0
  while b < 16
    let expected = floor(word_expected / weight) - 2 * floor(word_expected / (2 * weight))
    let rbl_{$&a}_{$&b} = -10
    meas tran rbl_{$&a}_{$&b} find v(rbl{$&b}) at=$&t_strobe
    let rbl = rbl_{$&a}_{$&b}
    let missing = missing + (rbl lt -1)
    let errors = errors + ((rbl gt vmid) ne expected)
    if abs(rbl - vmid) lt margin
      let margin = abs(rbl - vmid)
    end
    let weight = 2 * weight
    let b = b + 1
  end
  let a = a + 1
end

* figure
if reached_end and (missing eq 0)
  let margin_mv = margin * 1000
  echo "bit_errors = $&errors"
  echo "rbl_margin_mv = $&margin_mv"
else
  let t_stop_ns = t_stop * 1e9
  echo "array_rw: $&missing strobes missing, run ended at $&t_stop_ns ns: no figure"
end
.endc
.end
