* address_race: reads and writes after a one-bit address change at the setup edge, supply at the disturbance's low level
.param vdist = 0.12
.csparam vdd_c = {vdd}
.csparam vlow_c = {vdd - vdist / 2}

* A 10 Gohm shunt on every node lets the operating point converge for every mismatch
* draw, as in the other slices; it draws 0.1 nA a node at 1 V.
.option rshunt=1e10

* operating point guess
* The typical corner's operating point as .nodeset lines lets the direct Newton step
* converge without gmin stepping; the cells' and latches' .ic lines still win on their nodes.
.include $ROOT/tests/cases/address_race_nodeset.inc

* cells holding a value
* One cell each, its state set by .ic, so every instance keeps its own mismatch draw.
.subckt stored0 WWL RWL WBL WBLB RBL VDD VSS
xcell WWL RWL WBL WBLB RBL VDD VSS jerram_cell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
.ends stored0
.subckt stored1 WWL RWL WBL WBLB RBL VDD VSS
xcell WWL RWL WBL WBLB RBL VDD VSS jerram_cell
.ic v(xcell.q)={vdd} v(xcell.qb)=0
.ends stored1

* supply
* The corner's VDD less half the disturbance, held there through 2 ohm: the square's low
* level for the whole run.
vsup vdd_s 0 dc {vdd - vdist / 2}
rsup vdd_s vdd 2

* pins
* PWL sources with 100 ps edges: CLK through 200 ohm, every other pin through 1 kohm.
* The address pins hold the previous operation's address until 0.5 ns before each CLK
* rise, so one bit changes at each setup edge; every other input holds its complement
* outside its window. Read 12 after 13, read 13 after 12, write 9 after 13, write 8 after 9.
.param r_clk = 200
.param r_in = 1k
.include $ROOT/tests/cases/address_race_stimulus.inc

* test-mode mux, control and decoder
xtmux test_en cen wen a3 a2 a1 a0 din15 din14 din13 din12 din11 din10 din9 din8 din7
+ din6 din5 din4 din3 din2 din1 din0 tcen twen ta3 ta2 ta1 ta0 td15 td14 td13 td12 td11
+ td10 td9 td8 td7 td6 td5 td4 td3 td2 td1 td0 mcen mwen ma3 ma2 ma1 ma0 md15 md14 md13
+ md12 md11 md10 md9 md8 md7 md6 md5 md4 md3 md2 md1 md0 vdd 0 jerram_tmux
xctrl clk mcen mwen ma3 ma2 ma1 ma0 md15 md14 md13 md12 md11 md10 md9 md8 md7 md6 md5
+ md4 md3 md2 md1 md0 done al3 al2 al1 al0 dl15 dl14 dl13 dl12 dl11 dl10 dl9 dl8 dl7 dl6
+ dl5 dl4 dl3 dl2 dl1 dl0 wclk rclk pre_b we sae vdd 0 jerram_ctrl
xrowdec al3 al2 al1 al0 wclk rclk wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7
+ wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7
+ rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd 0 jerram_rowdec

* wordlines
* A row of the drawn array as three RC sections: its extracted wire capacitance, 0.5 ohm/um
* as the extraction carries none, and the gate load of the 15 cells that the slice leaves
* out (the charge measured for rowdec_select: 0.51 fF a write access gate, 0.68 and 0.29 fF
* the read buffer's). Columns 14 and 15 are real cells at the far end.
.subckt wordline near far cw=27.8f cg=15.3f
r1 near n1 19.55
r2 n1 n2 19.55
r3 n2 far 19.55
c1 n1 0 '(cw + cg) / 3'
c2 n2 0 '(cw + cg) / 3'
c3 far 0 '(cw + cg) / 3'
.ends wordline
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
xrwl0 rwl0 rwl_f0 wordline cw=22.4f cg=14.6f
xrwl1 rwl1 rwl_f1 wordline cw=22.4f cg=14.6f
xrwl2 rwl2 rwl_f2 wordline cw=22.4f cg=14.6f
xrwl3 rwl3 rwl_f3 wordline cw=22.4f cg=14.6f
xrwl4 rwl4 rwl_f4 wordline cw=22.4f cg=14.6f
xrwl5 rwl5 rwl_f5 wordline cw=22.4f cg=14.6f
xrwl6 rwl6 rwl_f6 wordline cw=22.4f cg=14.6f
xrwl7 rwl7 rwl_f7 wordline cw=22.4f cg=14.6f
xrwl8 rwl8 rwl_f8 wordline cw=22.4f cg=14.6f
xrwl9 rwl9 rwl_f9 wordline cw=22.4f cg=14.6f
xrwl10 rwl10 rwl_f10 wordline cw=22.4f cg=14.6f
xrwl11 rwl11 rwl_f11 wordline cw=22.4f cg=14.6f
xrwl12 rwl12 rwl_f12 wordline cw=22.4f cg=14.6f
xrwl13 rwl13 rwl_f13 wordline cw=22.4f cg=14.6f
xrwl14 rwl14 rwl_f14 wordline cw=22.4f cg=14.6f
xrwl15 rwl15 rwl_f15 wordline cw=22.4f cg=14.6f

* columns 14 and 15: 16 cells each, the drawn column periphery, bitline wire lumped
.include $ROOT/tests/cases/address_race_cells.inc
xcol14 pre_b we sae dl14 wbl14 wblb14 rbl14 so14 dout14 vdd 0 jerram_column
xcol15 pre_b we sae dl15 wbl15 wblb15 rbl15 so15 dout15 vdd 0 jerram_column
crbl14 rbl14 0 12.0f
cwbl14 wbl14 0 10.2f
cwblb14 wblb14 0 8.2f
crbl15 rbl15 0 12.0f
cwbl15 wbl15 0 10.2f
cwblb15 wblb15 0 8.2f
cdout14 dout14 0 20f
cdout15 dout15 0 20f

* replica column, as in jerram_array: rows 0 and 1 hold 0 and discharge
xrep rclk pre_b rwl_rep rbl_rep done vdd 0 jerram_replica
xrep_r0 vdd rep_v0 0 vdd rbl_rep vdd 0 jerram_cell
xrep_r1 vdd rep_v1 0 vdd rbl_rep vdd 0 jerram_cell
xrep_r2 vdd rep_v2 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r3 vdd rep_v3 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r4 vdd rep_v4 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r5 vdd rep_v5 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r6 vdd rep_v6 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r7 vdd rep_v7 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r8 vdd rep_v8 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r9 vdd rep_v9 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r10 vdd rep_v10 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r11 vdd rep_v11 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r12 vdd rep_v12 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r13 vdd rep_v13 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r14 vdd rep_v14 vdd 0 rbl_rep vdd 0 jerram_cell
xrep_r15 vdd rep_v15 vdd 0 rbl_rep vdd 0 jerram_cell
* replica wordline: drawn up the replica column, 16 segments of 3.28 um
rrep_v0 rwl_rep rep_v0 1.64
crep_v0 rep_v0 0 0.925f
rrep_v1 rep_v0 rep_v1 1.64
crep_v1 rep_v1 0 0.925f
rrep_v2 rep_v1 rep_v2 1.64
crep_v2 rep_v2 0 0.925f
rrep_v3 rep_v2 rep_v3 1.64
crep_v3 rep_v3 0 0.925f
rrep_v4 rep_v3 rep_v4 1.64
crep_v4 rep_v4 0 0.925f
rrep_v5 rep_v4 rep_v5 1.64
crep_v5 rep_v5 0 0.925f
rrep_v6 rep_v5 rep_v6 1.64
crep_v6 rep_v6 0 0.925f
rrep_v7 rep_v6 rep_v7 1.64
crep_v7 rep_v7 0 0.925f
rrep_v8 rep_v7 rep_v8 1.64
crep_v8 rep_v8 0 0.925f
rrep_v9 rep_v8 rep_v9 1.64
crep_v9 rep_v9 0 0.925f
rrep_v10 rep_v9 rep_v10 1.64
crep_v10 rep_v10 0 0.925f
rrep_v11 rep_v10 rep_v11 1.64
crep_v11 rep_v11 0 0.925f
rrep_v12 rep_v11 rep_v12 1.64
crep_v12 rep_v12 0 0.925f
rrep_v13 rep_v12 rep_v13 1.64
crep_v13 rep_v13 0 0.925f
rrep_v14 rep_v13 rep_v14 1.64
crep_v14 rep_v14 0 0.925f
rrep_v15 rep_v14 rep_v15 1.64
crep_v15 rep_v15 0 0.925f
crbl_rep rbl_rep 0 10.7f

* columns left out: PRE_B, WE and SAE's extracted run and gates in 14 more columns
cpre_cols pre_b 0 50.4f  ; 3.6 fF a column
cwe_cols we 0 53.2f      ; 3.8 fF a column
csae_cols sae 0 56f      ; 4.0 fF a column

* output latches
* Each holds the complement of its bit of the first word read (row 12, 5A3C hex), so both
* DOUT bits move; the replica's latch stays closed.
.ic v(xcol14.xsense_q)=0 v(xcol14.xsense_qb)={vdd} v(xcol15.xsense_q)={vdd} v(xcol15.xsense_qb)=0
.ic v(xrep.xcol.xsense_q)=0 v(xrep.xcol.xsense_qb)={vdd}
.ic v(rbl14)={vdd} v(rbl15)={vdd} v(rbl_rep)={vdd}

.save v(clk) v(rclk) v(wclk) v(dout14) v(dout15)
.save v(xrowdec.pre_lo0) v(xrowdec.pre_lo1) v(xrowdec.pre_hi3)
.save v(rwl12) v(rwl13) v(wwl9) v(wwl13)
.control
set num_threads=1
tran 10p 75.0n 0 50p
let vlow = vlow_c
let v10 = 0.1 * vlow
let npts = length(time)
let last = npts - 1
let t_stop = time[last]
let reached_end = t_stop ge stimulus_end - 1p

* old rows
* For each operation, from 1 ns before its CLK rise to the end of the high phase: the old
* row's wordline at the decoder's output (its peak), and the time from the old row's pre
* line falling through 0.1 of the supply to the phase rising through it. A measure that
* fails keeps its sentinel, counts as missing and voids the figures.
let missing = 0
let old_wl_peak_v = 0
let phase_lead_ns = 1
let k = 0
while k < 4
  if k eq 0
    setcs old_wl = rwl13
    setcs old_line = xrowdec.pre_lo1
    setcs phase = rclk
  end
  if k eq 1
    setcs old_wl = rwl12
    setcs old_line = xrowdec.pre_lo0
    setcs phase = rclk
  end
  if k eq 2
    setcs old_wl = wwl13
    setcs old_line = xrowdec.pre_hi3
    setcs phase = wclk
  end
  if k eq 3
    setcs old_wl = wwl9
    setcs old_line = xrowdec.pre_lo1
    setcs phase = wclk
  end
  let t_a = first_rise + k * 20n - 1n
  let t_b = first_rise + k * 20n + 8n
  let peak = 10
  let t_line = -1
  let t_phase = -1
  meas tran peak max v($old_wl) from=$&t_a to=$&t_b
  meas tran t_line when v($old_line)=$&v10 fall=1 from=$&t_a to=$&t_b
  meas tran t_phase when v($phase)=$&v10 rise=1 from=$&t_a to=$&t_b
  let missing = missing + (peak gt 9) + (t_line lt 0) + (t_phase lt 0)
  let lead = (t_phase - t_line) * 1e9
  echo "operation $&k: old wordline peak $&peak V, phase after the old line by $&lead ns"
  if peak gt old_wl_peak_v
    let old_wl_peak_v = peak
  end
  if lead lt phase_lead_ns
    let phase_lead_ns = lead
  end
  let k = k + 1
end

* read data
* Each read's DOUT 6.0 ns after its CLK rise (the last time point before it): a 1 above
* 0.7 of the supply, a 0 below 0.3.
let bit_errors = 0
let k = 0
while k < reads
  let t_strobe = read_at_$&k + 6.0n
  let index = floor(mean(time lt t_strobe) * npts) - 1
  let expected_word = read_word_$&k
  let c = 14
  while c < 16
    let weight = 2 ^ c
    let expected = floor(expected_word / weight) - 2 * floor(expected_word / (2 * weight))
    let wave = v(dout{$&c})
    let level = wave[$&index]
    let bit_errors = bit_errors + expected * (level lt 0.7 * vlow) + (1 - expected) * (level gt 0.3 * vlow)
    let c = c + 1
  end
  let k = k + 1
end

* stored bits at the end
* Every cell's Q at the last time point against the word its row must hold.
let wrong_cells = 0
let r = 0
while r < 16
  let expected_word = final_word_$&r
  let c = 14
  while c < 16
    let weight = 2 ^ c
    let expected = floor(expected_word / weight) - 2 * floor(expected_word / (2 * weight))
    let wave = v(xc_r{$&r}_c{$&c}.xcell.q)
    let level = wave[$&last]
    let wrong_cells = wrong_cells + expected * (level lt 0.5 * vlow) + (1 - expected) * (level gt 0.5 * vlow)
    let c = c + 1
  end
  let r = r + 1
end

* figures
if reached_end and (missing eq 0)
  echo "bit_errors = $&bit_errors"
  echo "wrong_cells = $&wrong_cells"
  echo "old_wl_peak_v = $&old_wl_peak_v"
  echo "phase_lead_ns = $&phase_lead_ns"
else
  let t_stop_ns = t_stop * 1e9
  echo "address_race: $&missing measures missing, run ended at $&t_stop_ns ns: no figures"
end
.endc
.end
