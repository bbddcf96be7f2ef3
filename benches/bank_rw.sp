* bank_rw: the farthest and the nearest word written with complementary data and read back
.param r_in = 1k
.param r_phase = 200
.csparam vdd_c = {vdd}

* supply
vsup vdd_s 0 dc {vdd}
rsup vdd_s vdd 2

* Four 12 ns cycles from 2 ns: write row 15, write row 0, read row 15, read row 0. In each,
* precharge lets go and WE rises at the start, the phase is high from 0.3 to 3.3 ns, SAE
* from 2.3 to 3.0 ns on the reads, and precharge and WE return at 4 ns. Address and data
* change 1 ns before a cycle.
vaddr addr_s 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 25n 0 25.1n {vdd} 37n {vdd} 37.1n 0)
ra3 addr_s a3 {r_in}
ra2 addr_s a2 {r_in}
ra1 addr_s a1 {r_in}
ra0 addr_s a0 {r_in}
vwclk wclk_s 0 pwl(0 0 2.3n 0 2.4n {vdd} 5.3n {vdd} 5.4n 0 14.3n 0 14.4n {vdd} 17.3n {vdd} 17.4n 0)
rwclk wclk_s wclk {r_phase}
vrclk rclk_s 0 pwl(0 0 26.3n 0 26.4n {vdd} 29.3n {vdd} 29.4n 0 38.3n 0 38.4n {vdd} 41.3n {vdd} 41.4n 0)
rrclk rclk_s rclk {r_phase}
vsae sae_s 0 pwl(0 0 28.3n 0 28.4n {vdd} 29.0n {vdd} 29.1n 0 40.3n 0 40.4n {vdd} 41.0n {vdd} 41.1n 0)
rsae sae_s sae {r_phase}
vpre pre_b_s 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 14n 0 14.1n {vdd} 18n {vdd} 18.1n 0
+ 26n 0 26.1n {vdd} 30n {vdd} 30.1n 0 38n 0 38.1n {vdd} 42n {vdd} 42.1n 0)
rpre pre_b_s pre_b {r_phase}
vwe we_s 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 14n 0 14.1n {vdd} 18n {vdd} 18.1n 0)
rwe we_s we {r_phase}

* data: bit c follows vd_one where the word written into row 15 (A5C3 hex) has a 1
vd_one d_one_s 0 pwl(0 {vdd} 13n {vdd} 13.1n 0)
vd_zero d_zero_s 0 pwl(0 0 13n 0 13.1n {vdd})
rd15 d_one_s d15 {r_in}
rd14 d_zero_s d14 {r_in}
rd13 d_one_s d13 {r_in}
rd12 d_zero_s d12 {r_in}
rd11 d_zero_s d11 {r_in}
rd10 d_one_s d10 {r_in}
rd9 d_zero_s d9 {r_in}
rd8 d_one_s d8 {r_in}
rd7 d_one_s d7 {r_in}
rd6 d_one_s d6 {r_in}
rd5 d_zero_s d5 {r_in}
rd4 d_zero_s d4 {r_in}
rd3 d_zero_s d3 {r_in}
rd2 d_zero_s d2 {r_in}
rd1 d_one_s d1 {r_in}
rd0 d_one_s d0 {r_in}

* replica lines: its row off, its bitline held up by the bench
vrwl_rep rwl_rep 0 dc 0
rrbl_rep rbl_rep vdd 10k

* bank under test, DOUT into 20 fF
xbank a3 a2 a1 a0 wclk rclk pre_b we sae d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2
+ d1 d0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3
+ dout2 dout1 dout0 rwl_rep rbl_rep vdd vdd vdd 0 jerram_bank
.include $ROOT/tests/cases/bank_rw_state.inc

.save v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8)
.save v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.control
set num_threads=1
tran 10p 50n 0 50p
let vmid = 0.5 * vdd_c
let npts = length(time)
let reached_end = time[npts - 1] ge 49.9n

* DOUT strobed at the end of each read: row 15 (written bank_word), then row 0
let errors = 0
let missing = 0
let read = 0
while read < 2
  let t_strobe = 37n + 12n * read
  let word = bank_word + read * (65535 - 2 * bank_word)
  let weight = 1
  let b = 0
  while b < 16
    let expected = floor(word / weight) - 2 * floor(word / (2 * weight))
    let dout_{$&read}_{$&b} = -10
    meas tran dout_{$&read}_{$&b} find v(dout{$&b}) at=$&t_strobe
    let level = dout_{$&read}_{$&b}
    let missing = missing + (level lt -1)
    let errors = errors + ((level gt vmid) ne expected)
    let weight = 2 * weight
    let b = b + 1
  end
  let read = read + 1
end

if reached_end and (missing eq 0)
  echo "bit_errors = $&errors"
else
  echo "bank_rw: $&missing strobes missing or the run ended early: no figure"
end
.endc
.end
