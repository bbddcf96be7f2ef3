* model_sense: SAE to DOUT into 20 fF, a 0 read over a held 1 and a 1 read over a held 0
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.csparam vdd_c = {vdd}
.param t_sae_edge = 180p

* supply and SAE
* SAE rises with the 10-90% edge measured at the control's output in model_row.
vsup vdd 0 dc {vdd}
vsae sae 0 pwl(0 0 1n 0 {1n + 1.25 * t_sae_edge} {vdd})

* two drawn columns, precharge and write driver off: read bitline settled low (a 0 read)
* and held high (a 1 read)
xcol0 vdd 0 sae 0 vdd vdd 0 so0 dout0 vdd 0 jerram_column
xcol1 vdd 0 sae 0 vdd vdd vdd so1 dout1 vdd 0 jerram_column
cdout0 dout0 0 20f
cdout1 dout1 0 20f

.ic v(xcol0.xsense_q)={vdd} v(xcol0.xsense_qb)=0 v(xcol1.xsense_q)=0 v(xcol1.xsense_qb)={vdd}
.save v(sae) v(dout0) v(dout1)
.control
set num_threads=1
tran 5p 3n 0 20p
let vmid = 0.5 * vdd_c
let tend = time[length(time) - 1]
meas tran t_sae when v(sae)=$&vmid rise=1
meas tran t_dout0 when v(dout0)=$&vmid fall=1
meas tran t_dout1 when v(dout1)=$&vmid rise=1
let t_sae_dout0 = t_dout0 - t_sae
let t_sae_dout1 = t_dout1 - t_sae
if tend ge 2.999n
  echo "t_sae_dout0 = $&t_sae_dout0"
  echo "t_sae_dout1 = $&t_sae_dout1"
else
  echo "model_sense: run stopped early at $&tend s"
end
.endc
.end
