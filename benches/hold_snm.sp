* hold_snm: half-cell transfer curves of one jerram_cell in hold (WWL = RWL = 0, bitlines at VDD)
* Each storage node in turn is forced from 0 to VDD by a source through 1 mohm while the
* other node is free; the two curves go to vtc_q.dat and vtc_qb.dat in the run folder
* (ngspice runs there) and the post step jerram.butterfly_post prints hsnm_mv.
* Supply: .param vdd from the sign-off corner; every source has a series resistance.

.csparam vdd_c = {vdd}

* supply and the held lines
vsup  vdd_s  0 dc {vdd}
rsup  vdd_s  vdd  1                  ; supply source impedance
vbl   vbl_s  0 dc {vdd}
rwbl  vbl_s  wbl  10                 ; write bitline held at VDD (precharged)
rwblb vbl_s  wblb 10                 ; complementary write bitline at VDD
rrbl  vbl_s  rbl  10                 ; read bitline at VDD (precharged)
vwl   vwl_s  0 dc 0
rwwl  vwl_s  wwl  100                ; write wordline off, through the driver's on-resistance
rrwl  vwl_s  rwl  100                ; read wordline off

xcell wwl rwl wbl wblb rbl vdd 0 jerram_cell
.save v(xcell.q) v(xcell.qb) v(vdd)

* forcing sources onto the storage nodes; the idle one is opened by raising its resistor
vfq   fq  0 dc 0
rfq   fq  xcell.q  1m
vfqb  fqb 0 dc 0
rfqb  fqb xcell.qb 1e18

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let vstep = vdd_c / 540
* curve A: Q forced, QB free
alter rfqb = 1e18
alter rfq = 1m
dc vfq 0 $&vdd_c $&vstep
wrdata vtc_q.dat v(xcell.q) v(xcell.qb) v(vdd)
* curve B: QB forced, Q free
alter rfq = 1e18
alter rfqb = 1m
dc vfqb 0 $&vdd_c $&vstep
wrdata vtc_qb.dat v(xcell.qb) v(xcell.q) v(vdd)
.endc
.end
