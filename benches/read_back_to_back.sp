* read_back_to_back: replica recovery between two reads at the shortest CLK phases, column slice
.include $ROOT/benches/read_slice.inc

* two reads, CLK 8 ns high and 8 ns low at VDD/2
* Columns 0 to 13 have no precharge in the slice, so their read bitlines stay where the
* first read left them; the measured columns 14 and 15 and the replica are complete.
vclk clk_s 0 pwl(0 0 1.0n 0 1.1n {vdd} 9.0n {vdd} 9.1n 0 17.0n 0 17.1n {vdd})

.save v(clk) v(pre_b) v(rbl_rep) v(rbl15) v(rwl15_16) v(done) v(sae) v(dout14) v(dout15)
.save v(xcol14.xsense_so_bb) v(xcol15.xsense_so_bb)
.control
set num_threads=1
tran 10p 23n 0 50p
let vmid = 0.5 * vdd_c
let tend = time[length(time) - 1]

* recovery after the first read: precharge on to the bitline at 90% of VDD
let v90 = 0.9 * vdd_c
meas tran t_pre_on when v(pre_b)=$&vmid fall=1
meas tran t_rep_back when v(rbl_rep)=$&v90 rise=1 from=$&t_pre_on
meas tran t_rbl15_back when v(rbl15)=$&v90 rise=1 from=$&t_pre_on

* bitlines at the second CLK rise
meas tran t_clk2 when v(clk)=$&vmid rise=2
meas tran rbl_rep_at_clk2 find v(rbl_rep) at=$&t_clk2
meas tran rbl15_at_clk2 find v(rbl15) at=$&t_clk2

* crossings of each read: every one must be found
meas tran t_rwl1 when v(rwl15_16)=$&vmid rise=1
meas tran t_data1 when v(xcol15.xsense_so_bb)=$&vmid rise=1
meas tran t_done1 when v(done)=$&vmid rise=1
meas tran t_sae_fall1 when v(sae)=$&vmid fall=1
meas tran t_rwl2 when v(rwl15_16)=$&vmid rise=2
meas tran t_data2 when v(xcol15.xsense_so_bb)=$&vmid rise=2
meas tran t_done2 when v(done)=$&vmid rise=2
meas tran t_sae_fall2 when v(sae)=$&vmid fall=2

* read data: column 15 reads 0, column 14 holds 1, after each read
meas tran hold_peak1 max v(xcol14.xsense_so_bb) from=1n to=$&t_sae_fall1
meas tran hold_peak2 max v(xcol14.xsense_so_bb) from=$&t_clk2 to=$&t_sae_fall2
meas tran dout15_end1 find v(dout15) at=16.9n
meas tran dout14_end1 find v(dout14) at=16.9n
meas tran dout15_end2 find v(dout15) at=22.9n
meas tran dout14_end2 find v(dout14) at=22.9n
let read_errors = (dout15_end1 gt 0.3 * vdd_c) + (dout14_end1 lt 0.7 * vdd_c) + (hold_peak1 gt vmid)
let read_errors = read_errors + (dout15_end2 gt 0.3 * vdd_c) + (dout14_end2 lt 0.7 * vdd_c) + (hold_peak2 gt vmid)

* figures
let margin1_pct = 100 * (t_done1 - t_data1) / (t_data1 - t_rwl1)
let margin2_pct = 100 * (t_done2 - t_data2) / (t_data2 - t_rwl2)
let rbl_rep_recovery_ns = (t_rep_back - t_pre_on) * 1e9
let rbl15_recovery_ns = (t_rbl15_back - t_pre_on) * 1e9
if tend ge 22.999n
  echo "margin1_pct = $&margin1_pct"
  echo "margin2_pct = $&margin2_pct"
  echo "rbl_rep_at_clk2 = $&rbl_rep_at_clk2"
  echo "rbl15_at_clk2 = $&rbl15_at_clk2"
  echo "rbl_rep_recovery_ns = $&rbl_rep_recovery_ns"
  echo "rbl15_recovery_ns = $&rbl15_recovery_ns"
  echo "read_errors = $&read_errors"
else
  echo "run stopped early at $&tend s"
end
.endc
.end
