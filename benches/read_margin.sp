* read_margin: replica timing margin over the slowest data column, one read on a column slice
.include $ROOT/benches/read_slice.inc

* one read
vclk clk_s 0 pwl(0 0 1.0n 0 1.1n {vdd})

.save v(rwl15_16) v(done) v(sae) v(dout14) v(dout15) v(xcol14.xsense_so_bb) v(xcol15.xsense_so_bb)
.control
set num_threads=1
tran 10p 6.5n 0 50p
let vmid = 0.5 * vdd_c
let tend = time[length(time) - 1]

* crossings: every one must be found
* t_data is column 15's latch input (SO through two inverters), the same depth as DONE.
meas tran t_rwl when v(rwl15_16)=$&vmid rise=1
meas tran t_data when v(xcol15.xsense_so_bb)=$&vmid rise=1
meas tran t_done when v(done)=$&vmid rise=1
meas tran t_sae when v(sae)=$&vmid rise=1
meas tran t_sae_fall when v(sae)=$&vmid fall=1

* read data: column 15 reads 0, column 14 holds 1 until the latch closes
meas tran hold_peak max v(xcol14.xsense_so_bb) from=1n to=$&t_sae_fall
meas tran dout15_end find v(dout15) at=6.4n
meas tran dout14_end find v(dout14) at=6.4n
let read_errors = (dout15_end gt 0.3 * vdd_c) + (dout14_end lt 0.7 * vdd_c) + (hold_peak gt vmid)

* figures
let margin_pct = 100 * (t_done - t_data) / (t_data - t_rwl)
let sae_after_data_ns = (t_sae - t_data) * 1e9
let data_phase_ns = (t_data - t_rwl) * 1e9
if tend ge 6.499n
  echo "margin_pct = $&margin_pct"
  echo "sae_after_data_ns = $&sae_after_data_ns"
  echo "read_errors = $&read_errors"
  echo "data_phase_ns = $&data_phase_ns"
else
  echo "run stopped early at $&tend s"
end
.endc
.end
