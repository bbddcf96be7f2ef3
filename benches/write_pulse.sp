* write_pulse: write wordline width over the slowest cell flip of the word, row slice at the slow corners
.include $ROOT/benches/row_slice.inc

.save v(wwl15_16)
.save v(xc_r15_c0.xcell.q) v(xc_r15_c0.xcell.qb)
.save v(xc_r15_c1.xcell.q) v(xc_r15_c1.xcell.qb)
.save v(xc_r15_c2.xcell.q) v(xc_r15_c2.xcell.qb)
.save v(xc_r15_c3.xcell.q) v(xc_r15_c3.xcell.qb)
.save v(xc_r15_c4.xcell.q) v(xc_r15_c4.xcell.qb)
.save v(xc_r15_c5.xcell.q) v(xc_r15_c5.xcell.qb)
.save v(xc_r15_c6.xcell.q) v(xc_r15_c6.xcell.qb)
.save v(xc_r15_c7.xcell.q) v(xc_r15_c7.xcell.qb)
.save v(xc_r15_c8.xcell.q) v(xc_r15_c8.xcell.qb)
.save v(xc_r15_c9.xcell.q) v(xc_r15_c9.xcell.qb)
.save v(xc_r15_c10.xcell.q) v(xc_r15_c10.xcell.qb)
.save v(xc_r15_c11.xcell.q) v(xc_r15_c11.xcell.qb)
.save v(xc_r15_c12.xcell.q) v(xc_r15_c12.xcell.qb)
.save v(xc_r15_c13.xcell.q) v(xc_r15_c13.xcell.qb)
.save v(xc_r15_c14.xcell.q) v(xc_r15_c14.xcell.qb)
.save v(xc_r15_c15.xcell.q) v(xc_r15_c15.xcell.qb)
.control
set num_threads=1
tran 10p 6n 0 50p
let vmid = 0.5 * vdd_c
let tend = time[length(time) - 1]

* far-end WWL edges; each cell of the word from that rise to its Q and QB crossing
meas tran t_wwl_rise when v(wwl15_16)=$&vmid rise=1
meas tran t_wwl_fall when v(wwl15_16)=$&vmid fall=1
let flip = vector(16) * 0
let c = 0
while c < 16
  meas tran t_flip{$&c} when v(xc_r15_c{$&c}.xcell.q)=v(xc_r15_c{$&c}.xcell.qb) cross=1
  let flip[c] = t_flip$&c - t_wwl_rise
  let c = c + 1
end

* figures
let wwl_width_ns = (t_wwl_fall - t_wwl_rise) * 1e9
let flip_ns = vecmax(flip) * 1e9
let pulse_ratio = wwl_width_ns / flip_ns
if tend ge 5.999n
  echo "pulse_ratio = $&pulse_ratio"
  echo "wwl_width_ns = $&wwl_width_ns"
  echo "flip_ns = $&flip_ns"
else
  echo "run stopped early at $&tend s"
end
.endc
.end
