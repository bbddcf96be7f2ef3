* jerram_sense: read sense inverter, output latch and DOUT buffer, one column
.subckt jerram_sense RBL SAE SO DOUT VDD VSS
* --- sense inverter: trip high, little input capacitance, little leakage ---------------
xmp_sns  SO  RBL VDD VDD sg13_lv_pmos w=1.0u  l=0.30u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  ; long P raises the trip; wider adds RBL load for little trip
xmn_sns1 SO  RBL sn1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.53u ; four stacked minimum N raise the trip; they reset SO after precharge
xmn_sns2 sn1 RBL sn2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.0285p pd=0.53u ps=0.53u ; (long-L N would lower the trip: lv N Vt falls with L)
xmn_sns3 sn2 RBL sn3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.0285p pd=0.53u ps=0.53u ; stack
xmn_sns4 sn3 RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.53u ps=0.98u  ; stack
* --- SO to the latch: one small gate on SO, then a buffer for the latch input -----------
xmp_sob  so_b  SO   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the only gate on SO here (~0.6 fF): SO stays fast and the keeper lets go early
xmn_sob  so_b  SO   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; min N: falls as SO rises
xmp_sobb so_bb so_b VDD VDD sg13_lv_pmos w=0.45u l=0.30u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; drives the latch input (~3 fF); long P: off in standby, for leakage
xmn_sobb so_bb so_b VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; pulls the latch input low for a Q = 1 read
* --- local complement of SAE (P-side enable of the latch) -------------------------------
xmp_sael sae_l SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; min P: closes the P side on SAE's fall (not timing-critical), light SAE load
xmn_sael sae_l SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; min N: opens the P side soon after SAE, light SAE load (SAE sees 0.9 fF a column)
* --- latch: clocked inverter so_bb -> q, open while SAE = 1 -----------------------------
xmp_li_d li_p so_bb VDD  VDD sg13_lv_pmos w=1.2u  l=0.20u ad=0.228p as=0.408p pd=1.58u ps=3.08u ; P stack pulls q up for a Q = 1 read; L0.2: 3x the Ion/Ioff of L0.13
xmp_li_c q    sae_l li_p VDD sg13_lv_pmos w=1.2u  l=0.20u ad=0.408p as=0.228p pd=3.08u ps=1.58u ; enable next to q: q moves as soon as sae_l falls; L0.2 for leakage with q = 0
xmn_li_c q    SAE   li_n VSS sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u   ; enable on SAE itself: the Q = 0 read never waits for sae_l; W0.3 keeps SAE light
xmn_li_d li_n so_bb VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u   ; off with the enable in standby: stacked, no leakage cost
xmp_qb   qb   q     VDD  VDD sg13_lv_pmos w=0.6u  l=0.15u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; drives the DOUT buffer (~5 fF) up on a Q = 0 read
xmn_qb   qb   q     VSS  VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; drives it down on a Q = 1 read
* --- latch feedback: clocked inverter qb -> q, on while SAE = 0 (hold) ------------------
xmp_fb_d fb_p qb    VDD  VDD sg13_lv_pmos w=0.15u l=0.20u ad=0.0285p as=0.051p pd=0.53u ps=0.98u ; keeper of q: minimum, long P for leakage
xmp_fb_c q    SAE   fb_p VDD sg13_lv_pmos w=0.15u l=0.20u ad=0.051p as=0.0285p pd=0.98u ps=0.53u ; off at SAE's rise: no fight with xmn_li_c
xmn_fb_c q    sae_l fb_n VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.53u ; off with sae_l, as xmp_li_c turns on: no fight
xmn_fb_d fb_n qb    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.53u ps=0.98u ; minimum
* --- DOUT buffer: 20 fF + pin ------------------------------------------------------------
xmp_out  DOUT qb VDD VDD sg13_lv_pmos w=1.8u  l=0.20u ad=0.612p as=0.612p pd=4.28u ps=4.28u ; DOUT rise into 22 fF; L0.2 for leakage with DOUT = 0
xmn_out  DOUT qb VSS VSS sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u ; DOUT fall into 22 fF
.ends jerram_sense
