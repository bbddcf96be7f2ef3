* jerram_sense: single-ended read sense and output latch for one column.
*   A skewed inverter on RBL (long wide P, four stacked minimum N) makes SO, which
*   rises when a cell storing Q = 0 pulls RBL through the trip. SO drives one small
*   inverter here (so_b) and the keeper switch in jerram_pre. so_b and so_bb bring SO
*   to the latch: a clocked inverter, transparent while SAE = 1 and closed from SAE's
*   fall, then qb and the DOUT buffer for 20 fF plus the pin. DOUT = NOT SO = the
*   stored bit Q. SAE pulses only on reads, so DOUT changes at most once a read.
*   Ports: RBL SAE SAE_B SO DOUT VDD VSS.
*   Sized for: ss 1.08 V -40 C, DOUT 20 fF + 2 fF pin, SAE from the control's P1.2/N0.6
*   driver into 16 of these and 13 fF of wire, a 0.5 ns SAE pulse; standby leakage
*   at ff 1.32 V 85 C.
*   Key figures, scratch benches in build/colC:
*     trip (DC, SO = RBL; trip.py): tt 0.700 V (0.583 VDD); ss -40 C 0.622 V (0.576);
*       ss 85 C 0.643 V (0.596); sf -40 C 0.651 V (0.603); fs 85 C 0.606 V (0.561);
*       ff 85 C 0.782 V (0.592)
*     RBL input capacitance (trip.py, 10 MHz): 2.6-2.7 fF with RBL at VDD, every
*       corner; 4.3 (ss) to 9.9 fF (fs) small-signal at the trip, where the gain
*       multiplies the gate-drain capacitance
*     RWL 50% -> SO 50%, -3 sigma cell (see jerram_pre), 16-cell column (rd.py):
*       ss 0.58 ns, sf 0.49 ns; RBL crosses the trip at 0.33 / 0.28 ns and is near
*       0.3 V when SO crosses 50%
*     SAE 50% -> DOUT 50% into 22 fF, DOUT falling / rising (sae.py): ss 0.49 / 0.46 ns;
*       ss 85 C 0.48 / 0.47; sf 0.39 / 0.36; fs 0.37 / 0.37; tt 0.30 / 0.30; ff 0.20 / 0.21
*     shortest SAE pulse that loads the latch at ss: 0.34 ns at the latch (fails at
*       0.31 ns); the latch's P side closes 0.20 ns after SAE's 50% fall at ss
*     SAE load 0.9 fF a column (saecap.py); SAE_B: none
*     DOUT transitions: exactly one per read that changes it, none on writes or idle
*       (sae.py, four reads; seq.py, five reads among writes and an idle cycle; tt ss
*       sf fs ff)
*     standby at ff 1.32 V 85 C (leak2.py): 6.37 nA with DOUT = 0, 6.02 nA with DOUT = 1
*   Quirks: SAE_B is not used. The latch's P-side enable (sae_l) is made here from SAE:
*   the control's SAE_B lags SAE by 0.24 ns at ss into 16 latches, and waiting for it
*   made SAE -> DOUT 0.75 ns. The trip is below the 0.65 VDD aimed at: a static inverter
*   here tops out near VDD - |Vtp|, about 0.6 VDD, whatever its ratio (a 2 um P gave
*   0.59 VDD at ss with 4 fF on RBL). SO rises slowly past the trip, so the detection
*   that counts is SO's; the replica's detector is this block with one more small
*   gate on SO (its DONE inverter), so it is no faster than a data column.
.subckt jerram_sense RBL SAE SAE_B SO DOUT VDD VSS
* --- sense inverter: trip high, little input capacitance, little leakage ---------------
xmp_sns  SO  RBL VDD VDD sg13_lv_pmos w=1.0u  l=0.30u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  ; long P: raises the trip (0.58 VDD at ss) and leaks 0.5 nA; wider adds RBL load for little trip
xmn_sns1 SO  RBL sn1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.53u ; four stacked minimum N raise the trip (a fifth adds < 0.01 VDD); they reset SO after precharge
xmn_sns2 sn1 RBL sn2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.0285p pd=0.53u ps=0.53u ; (long-L N would lower the trip: lv N Vt falls with L)
xmn_sns3 sn2 RBL sn3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.0285p pd=0.53u ps=0.53u ; stack
xmn_sns4 sn3 RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.53u ps=0.98u  ; stack
* --- SO to the latch: one small gate on SO, then a buffer for the latch input -----------
xmp_sob  so_b  SO   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; the only gate on SO here (~0.6 fF): SO stays fast and the keeper lets go early
xmn_sob  so_b  SO   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; min N: falls as SO rises
xmp_sobb so_bb so_b VDD VDD sg13_lv_pmos w=0.45u l=0.30u ad=0.153p as=0.153p pd=1.58u ps=1.58u ; drives the latch input (~3 fF); long P: off in standby, leaks 0.24 nA
xmn_sobb so_bb so_b VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; pulls the latch input low for a Q = 1 read
* --- local complement of SAE (P-side enable of the latch) -------------------------------
xmp_sael sae_l SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; min P: closes the P side on SAE's fall (not timing-critical), light SAE load
xmn_sael sae_l SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; min N: opens the P side soon after SAE, light SAE load (SAE sees 0.9 fF a column)
* --- latch: clocked inverter so_bb -> q, open while SAE = 1 -----------------------------
xmp_li_d li_p so_bb VDD  VDD sg13_lv_pmos w=1.2u  l=0.20u ad=0.228p as=0.408p pd=1.58u ps=3.08u ; P stack pulls q up for a Q = 1 read; L0.2: 3x the Ion/Ioff of L0.13
xmp_li_c q    sae_l li_p VDD sg13_lv_pmos w=1.2u  l=0.20u ad=0.408p as=0.228p pd=3.08u ps=1.58u ; enable next to q: q moves as soon as sae_l falls; its leakage (q = 0) is 1.2 nA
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
xmp_out  DOUT qb VDD VDD sg13_lv_pmos w=1.8u  l=0.20u ad=0.612p as=0.612p pd=4.28u ps=4.28u ; DOUT rise into 22 fF; L0.2 for leakage (1.8 nA with DOUT = 0)
xmn_out  DOUT qb VSS VSS sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u ; DOUT fall into 22 fF (1.4 nA with DOUT = 1)
* --- estimated wire loads (drop when drawn) ----------------------------------------------
cw_so    SO VSS 0.8f   ; SO from the sense inverter to the keeper gate in jerram_pre: ~4 um of Metal2 at 0.2 fF/um
.ends jerram_sense
