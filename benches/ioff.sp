* ioff: off-state drain current of sg13_lv NMOS and PMOS, Vgs = 0, |Vds| = VDD, by width and length
*   One device of each width and length the blocks use, each on its own drain source,
*   gate tied to its source; junction areas of an unshared 0.34 um diffusion. Run at ff
*   (1.32 V, 85 C) for the leakage budget: signoff sim signoff/jerram.toml ioff --corner ff.
*   Figures in nA per device (name: type, width, length; 015 = 0.15 um). A DC operating
*   point is fair here: every node is tied, there is no latch to settle.
vd vdd 0 dc {vdd}
vd0 d0 0 dc {vdd}
xn0 d0 0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
vd1 d1 0 dc {vdd}
xn1 d1 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
vd2 d2 0 dc {vdd}
xn2 d2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
vd3 d3 0 dc {vdd}
xn3 d3 0 0 0 sg13_lv_nmos w=0.15u l=0.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
vd4 d4 0 dc {vdd}
xn4 d4 0 0 0 sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
vd5 d5 0 dc 0
xp5 d5 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
vd6 d6 0 dc 0
xp6 d6 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
vd7 d7 0 dc 0
xp7 d7 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
vd8 d8 0 dc 0
xp8 d8 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
vd9 d9 0 dc 0
xp9 d9 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.control
set num_threads=1
op
let n_w1_l013_na = abs(i(vd0)) * 1e9
echo "n_w1_l013_na = $&n_w1_l013_na"
let n_w015_l013_na = abs(i(vd1)) * 1e9
echo "n_w015_l013_na = $&n_w015_l013_na"
let n_w03_l013_na = abs(i(vd2)) * 1e9
echo "n_w03_l013_na = $&n_w03_l013_na"
let n_w015_l02_na = abs(i(vd3)) * 1e9
echo "n_w015_l02_na = $&n_w015_l02_na"
let n_w015_l05_na = abs(i(vd4)) * 1e9
echo "n_w015_l05_na = $&n_w015_l05_na"
let p_w1_l013_na = abs(i(vd5)) * 1e9
echo "p_w1_l013_na = $&p_w1_l013_na"
let p_w015_l013_na = abs(i(vd6)) * 1e9
echo "p_w015_l013_na = $&p_w015_l013_na"
let p_w03_l013_na = abs(i(vd7)) * 1e9
echo "p_w03_l013_na = $&p_w03_l013_na"
let p_w015_l02_na = abs(i(vd8)) * 1e9
echo "p_w015_l02_na = $&p_w015_l02_na"
let p_w015_l05_na = abs(i(vd9)) * 1e9
echo "p_w015_l05_na = $&p_w015_l05_na"
.endc
.end
