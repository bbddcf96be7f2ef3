* jerram_wldrv: wordline driver, NAND3 of the phase and two pre lines, and the row inverter
* The phase sits at the top of the N stack, next to the output: it arrives last, when the
* nodes below are already low.
.subckt jerram_wldrv PH LO HI WL VDD VSS
xmp_c wl_b PH VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2 ad=0.228p as=0.408p pd=1.96u ps=3.76u ; phase P: lifts the driver gate fast on the phase fall
xmp_l wl_b LO VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; address P: only holds an unselected row's gate high
xmp_h wl_b HI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; as xmp_l
xmn_c wl_b PH m1  VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u    ; stack of three: wider costs stack leakage and phase load
xmn_l m1   LO m2  VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u    ; as xmn_c
xmn_h m2   HI VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u    ; as xmn_c
xmp_d WL wl_b VDD VDD sg13_lv_pmos w=6u l=0.3u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u  ; far-end rise under 150 ps at ss -40 C; L 0.3: best on/off ratio, 32 of them set the standby current
xmn_d WL wl_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u ; far-end fall under 150 ps; on in standby, its gate leaks: no wider
.ends jerram_wldrv
