* column_rw: the drawn column writes 0 and 1 into its far cell and reads each back to DOUT
.param r_drv = 300
.csparam vdd_c = {vdd}

* a cell holding a value
* The cells are the column's load, not under test: their schematic, with the drawn
* array's wire lumped on each line.
.include $ROOT/cells/jerram_cell.sp
.subckt stored WWL RWL WBL WBLB RBL VDD VSS value=0
xcell WWL RWL WBL WBLB RBL VDD VSS jerram_cell
.ic v(xcell.q)={value * vdd} v(xcell.qb)={(1 - value) * vdd}
.ends stored

* one column with its 16 cells
* Row 15 is the far cell, written and read; rows 0 to 14 keep their wordlines low and
* hold the background value. The drawn array's extracted wire per line is lumped, as its
* Metal3 resistance is negligible.
.subckt column_bench PRE_B WE SAE D WWL RWL DOUT VDD VSS background=0
xcolumn PRE_B WE SAE D wbl wblb rbl so DOUT VDD VSS jerram_column
xfar WWL RWL wbl wblb rbl VDD VSS stored value=1
xrow0  VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow1  VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow2  VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow3  VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow4  VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow5  VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow6  VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow7  VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow8  VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow9  VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow10 VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow11 VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow12 VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow13 VSS VSS wbl wblb rbl VDD VSS stored value={background}
xrow14 VSS VSS wbl wblb rbl VDD VSS stored value={background}
cw_rbl  rbl  VSS 12.0f
cw_wbl  wbl  VSS 10.2f
cw_wblb wblb VSS 8.2f
cdout DOUT VSS 20f
.ends column_bench

* supply
vsup vdd_s 0 dc {vdd}
rsup vdd_s vdd 2

* control: 20 ns cycles, read in even cycles, write in odd ones (0, 1, 0, 1)
vpre_b pre_b_s 0 pulse(0 {vdd} 0.2n 100p 100p 5.2n 20n)
vwe    we_s    0 pulse(0 {vdd} 20.5n 100p 100p 3.9n 40n)
vsae   sae_s   0 pulse(0 {vdd} 3.0n 100p 100p 0.9n 40n)
vd     d_s     0 pulse(0 {vdd} 50n 100p 100p 39.9n 80n)
vwwl   wwl_s   0 pulse(0 {vdd} 20.8n 100p 100p 2.4n 40n)
vrwl   rwl_s   0 pulse(0 {vdd} 0.8n 100p 100p 3.5n 40n)

* the far cell's neighbours leak against each read: all 0 in one copy, all 1 in the other
* PRE_B, WE and SAE also load 15 more columns: 3.6, 3.8 and 4.0 fF each of extracted
* wire and gates.
rpre_b0 pre_b_s pre_b0 {r_drv}
rwe0    we_s    we0    {r_drv}
rsae0   sae_s   sae0   {r_drv}
rd0     d_s     d0     {r_drv}
rwwl0   wwl_s   wwl0   {r_drv}
rrwl0   rwl_s   rwl0   {r_drv}
xbench0 pre_b0 we0 sae0 d0 wwl0 rwl0 dout0 vdd 0 column_bench background=0
cpre_b0 pre_b0 0 54f
cwe0    we0    0 57f
csae0   sae0   0 60f
rpre_b1 pre_b_s pre_b1 {r_drv}
rwe1    we_s    we1    {r_drv}
rsae1   sae_s   sae1   {r_drv}
rd1     d_s     d1     {r_drv}
rwwl1   wwl_s   wwl1   {r_drv}
rrwl1   rwl_s   rwl1   {r_drv}
xbench1 pre_b1 we1 sae1 d1 wwl1 rwl1 dout1 vdd 0 column_bench background=1
cpre_b1 pre_b1 0 54f
cwe1    we1    0 57f
csae1   sae1   0 60f

.save v(dout0) v(dout1)
.control
set num_threads=1
tran 10p 160n 0 50p
let vmid = 0.5 * vdd_c

* end of run
let npts = length(time)
let t_stop = time[npts - 1]
let reached_end = t_stop ge 160n - 1p

* DOUT of each read, at the end of its cycle and again after the write that follows
* The first read gives the far cell's initial 1. A measure that fails keeps its
* sentinel and counts as missing.
compose expected values 1 0 1 0
let errors = 0
let missing = 0
let k = 0
while k < 4
  let expect = expected[k]
  let s = 0
  while s < 2
    let t_strobe = (40 * k + 19 + 20 * s) * 1n
    let b = 0
    while b < 2
      let dout_{$&k}_{$&s}_{$&b} = -10
      meas tran dout_{$&k}_{$&s}_{$&b} find v(dout{$&b}) at=$&t_strobe
      let level = dout_{$&k}_{$&s}_{$&b}
      let missing = missing + (level lt -1)
      let errors = errors + ((level gt vmid) ne expect)
      let b = b + 1
    end
    let s = s + 1
  end
  let k = k + 1
end

* figure
if reached_end and (missing eq 0)
  echo "bit_errors = $&errors"
else
  let t_stop_ns = t_stop * 1e9
  echo "column_rw: $&missing strobes missing, run ended at $&t_stop_ns ns: no figure"
end
.endc
.end
