# Design review table

One line per finding of the design review of the plan (R1 to R9), and one per case of
the second review of the plan (cases 1 to 4). Each names the run that shows the fault is
gone, or the step that will build that run, and the latest result. Results name their
run; "schematic" means the hand-written netlists with estimated wire loads.

## Findings R1 to R9

| id | finding | shown by | latest result |
|---|---|---|---|
| R1 | Sense latch and precharge start on the same edge | `macro_rw` (dout_extra_transitions, project row `dout_holds`, every corner) | dout_extra_transitions = 0 and bit_errors = 0 at tt, ss, ff, sf and fs, 120 and 200 mV (the clean-clone `.ci/run` of 2026-12-25, schematic). The sequence in jerram_ctrl: DONE starts a fixed SAE pulse on reads only (NAND3 of DONE, rd and DONE delayed), END is set three stages after SAE falls, RWL falls after END, and PRE_B returns only after the delayed ICLK and WE are both down. `read_margin` (to SAE's fall and from DONE) is not built yet: pending row `read_margin`. |
| R2 | The model times the wrong path | `model_agreement` | Not built: the timed model is the next step (pending `jerram:spec:model_access_agreement`). |
| R3 | Precharge can return while the write wordline is on | `write_end` (ff and fs, 85 C, mismatch) | Not built: next step, with the corners and mismatch (pending row `write_end`). The control already holds WE on and PRE_B off until ICLK delayed by 8 stages falls, and PRE_B waits for WE itself (notes/ctrl-precharge-overlap.md). |
| R4 | Replica not drawn with the array | `read_margin`, `read_access` on the extracted array | Not built: the array layout is a later step; jerram_array already holds the replica column as its 17th column, so the drawing script will draw it with the array (pending rows `array_layout`, `read_access_schematic`). |
| R5 | No bench puts mismatch or the supply edge on the dynamic paths | `read_margin`, `write_pulse`, `make sweep-phase` | Not built: next step (pending rows `read_margin`, `write_pulse`, `sweep_phase`). |
| R6 | Replica detector tracks VDD differently from the data sense | jerram_replica's netlist; `read_margin` with {tdist} | The detector is an instance of jerram_sense itself (`xdet ... jerram_sense` in cells/jerram_replica.sp), the same inverter, size and trip as every data column, driving the same keeper block (jerram_pre); only k = 2 cells and the added MIM load set the margin. The sweep of {tdist} around RWL rise comes with `read_margin` (pending). |
| R7 | Test-port hold race from the self-test controller | `bist_flow`, `bist_bench`, `test_mode` | Not built: the self-test controller is a later step (pending). The macro's own setup and hold windows are exercised by macro_rw (case 2 below). |
| R8 | Standby budget split wrong; fill leaks | `standby` per-block split | The standby bench feeds each block through its own 0 V source and prints idd_ctrl_ua, idd_row_ua, idd_array_ua, idd_col_ua (figures in the README); the self-test controller's share and the DEF decap check come with the controller (pending). |
| R9 | CI time has no budget | the whole `.ci/run`, its wall time and macro_rw's seconds per simulated ns in the README | Step control: macro_rw, power and startup limit the step to 100 ps (1 ns on startup's ramp and settle), read_access to 50 ps, standby to 200 ps; every macro deck saves only what it measures (`.save`); one thread a run; KLU. Recorded time: the whole `.ci/run` 53 min on 8 cores, macro_rw about 2.1 s per simulated ns (README; over the 30 min aim and the 0.5 s/ns target: pending rows `ci_time`, `sim_speed`). |

## Cases from the second review of the plan

These were found by reading the plan; each case that held for the plan is entered here
in short (the project keeps its review table in this file).

| case | what held | resolution |
|---|---|---|
| 1 | read_margin measured to SAE's fall, so a replica that fires before the -3 sigma data bitline could pass while the open latch takes a wrong value | Not built yet. The rule is now: margin_pct = (t_DONE - t_trip) / RBL phase, at least 20 at mean - 3 sigma; the SAE-fall margin is printed as a second figure. It stands in jerram_replica's header and in the pending row `read_margin`. |
| 2 | No bench applied the promised setup, hold and shortest high phase | Fixed: macro_rw (and every macro bench) holds each input valid only from 0.5 ns before to 0.3 ns after each CLK rise, with the complement at all other times, and CLK high for 8 ns of 20; tests/test_benchgen.py checks every pin's window. |
| 3 | DOUT holding through writes was never judged | Fixed: project row `dout_holds` (macro_rw.dout_extra_transitions at most 0, every corner) and macro_rw now ends with read, write, idle (a write asked with CEN high), read; `bits_strobed` holds bits_checked at 576. |
| 4 | A self-test bench that detects nothing could pass, as misses were not failures | Not built yet. The rule for bist_bench: every missed fault that is not on a committed list of expected misses counts in failures, and no stuck-at fault may be on that list; it stands in the pending row `bist_missed_faults`. |
