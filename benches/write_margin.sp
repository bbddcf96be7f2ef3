* write_margin: write-wordline margin of one jerram_cell, VDD - V(WWL) at the flip, both directions
* WBL/WBLB at write levels (one at VSS, the other at VDD), RWL = 0, RBL at VDD; the cell starts
* in the state opposite to the data (.ic), then WWL rises to 0.35 VDD in 35 ns, sweeps
* quasi-statically to 0.9 VDD at VDD per us (about 1 mV/ns) and reaches VDD 10 ns later.
* Every flip seen lies between 0.5 and 0.76 VDD (ff 85 C, sf -40 C), inside the slow sweep.
* The flip is where V(Q) and V(QB) cross. Run 1 writes Q = 0 over
* a stored 1 (wr1 = 0), run 2 writes Q = 1 over a stored 0 (wr1 = 1, alterparam and reset).
* TMAX is 0.1 ns: with 1 ns the solver stepped ~250 ps into the flip's regeneration and
* stopped on 'timestep too small' in about one run in 300.
* Prints wm0_mv, wm1_mv and the worse, wm_mv. A cell that never flips fails its measure and
* voids the run, and an ngspice error stops it, so no figure can be left from a run before.

.param wr1 = 0
.csparam vdd_c = {vdd}

* supply and the held lines
vsup  vdd_s  0 dc {vdd}
rsup  vdd_s  vdd  1                  ; supply source impedance
vwbl  wbl_s  0 dc {wr1*vdd}
rwbl  wbl_s  wbl  10                 ; write driver's on-resistance: WBL at the data level
vwblb wblb_s 0 dc {(1-wr1)*vdd}
rwblb wblb_s wblb 10                 ; WBLB at the complement
vrbl  rbl_s  0 dc {vdd}
rrbl  rbl_s  rbl  10                 ; read bitline precharged to VDD
vrwl  rwl_s  0 dc 0
rrwl  rwl_s  rwl  100                ; read wordline off
* WWL: 20 ns at 0, fast to 0.35 VDD, the slow sweep to 0.9 VDD, fast to VDD, held
vwwl  wwl_s  0 pwl(0 0 20n 0 55n {0.35*vdd} 605n {0.9*vdd} 615n {vdd} 635n {vdd})
rwwl  wwl_s  wwl  100                ; wordline driver's on-resistance

xcell wwl rwl wbl wblb rbl vdd 0 jerram_cell
.save v(xcell.q) v(xcell.qb) v(wwl)

* start in the stored state opposite to the data to be written
.ic v(xcell.q)={(1-wr1)*vdd} v(xcell.qb)={wr1*vdd}

.control
set num_threads=1
* A direction's margin stays at -9999 mV (a failing figure) unless its measures succeed
* and the written state holds at the end of the ramp.
set wm0 = -9999
set wm1 = -9999
* --- run 1: write 0 over a stored 1 (Q falls) ---
tran 1n 635n 0 0.1n
let dq = v(xcell.q) - v(xcell.qb)
* the flip: Q falls through QB, only after WWL has started to rise
meas tran t_flip0 when dq=0 fall=1 from=20n
* the wordline voltage at the flip
meas tran v_wwl0 find v(wwl) at=t_flip0
* Q at the end of the ramp: the write held
meas tran q_end0 find v(xcell.q) at=635n
if q_end0 < 0.1 * vdd_c
  let m0 = (vdd_c - v_wwl0) * 1000
  set wm0 = $&m0
end
* --- run 2: write 1 over a stored 0 (Q rises) ---
alterparam wr1 = 1
reset
tran 1n 635n 0 0.1n
let dq = v(xcell.q) - v(xcell.qb)
* the flip: Q rises through QB, only after WWL has started to rise
meas tran t_flip1 when dq=0 rise=1 from=20n
* the wordline voltage at the flip
meas tran v_wwl1 find v(wwl) at=t_flip1
* Q at the end of the ramp: the write held
meas tran q_end1 find v(xcell.q) at=635n
if q_end1 > 0.9 * vdd_c
  let m1 = (vdd_c - v_wwl1) * 1000
  set wm1 = $&m1
end
* --- figures: each direction, and the worse ---
let wm0_mv = $wm0
let wm1_mv = $wm1
let wm_mv = wm0_mv
if wm1_mv < wm0_mv
  let wm_mv = wm1_mv
end
echo "wm0_mv = $&wm0_mv"
echo "wm1_mv = $&wm1_mv"
echo "wm_mv = $&wm_mv"
.endc
.end
