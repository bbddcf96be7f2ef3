Design review of jerram
=======================

The plan was reviewed before design work, the first landing was reviewed from its netlists and
waveforms, and the plan for the later steps was reviewed again. Each finding is kept here with
the case that fails, how serious it is, what was done, and the run that shows it. "Schematic"
means the hand-written netlists with junction areas and estimated wire loads; "extracted" means
the drawn array's capacitance extraction in its place.

Severity: *high* loses data or fails a binding row; *medium* hides a fault from the sign-off or
costs a landing; *low* costs margin or time only.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, latest result
   * - R1
     - Slow read (ss, sf, -40 C): DONE drops ICLK, so precharge pulls RBL back over the trip
       while the output latch is still open; DOUT takes the precharged value or changes twice.
       SAE made from DONE also reloads DOUT on writes.
     - high
     - DONE starts a fixed SAE pulse on reads only; the latch closes at SAE's fall; END, then
       RWL's fall, then precharge once the far end of RWL is below Vt (jerram_ctrl).
     - ``macro_rw`` row ``dout_holds`` (dout_extra_transitions = 0, every corner, schematic,
       CI run); ``read_margin`` second figure t_SAE_rise - t_data.
   * - R2
     - The model timed DOUT by the data bitline, but SAE (timed by the replica) sets DOUT:
       15 to 35% short at ss.
     - high
     - Model equation from the replica path; the data path only as an X check.
     - ``model_agreement`` at all five corners (row model_access_agreement, clean-clone CI of
       commit d1d2bb9): the model reads 2.0 to 2.3% short of the core's one-cycle read on the
       extracted array, decoder and columns, with each term printed beside the waveform's.
   * - R3
     - End of write at ff or fs, 85 C: precharge returns before the far end of WWL falls, and
       the cell just written is read as a 6T cell with both bitlines high and flips.
     - high
     - WE stays on and PRE_B off until the far end of WWL is below Vt (jerram_ctrl).
     - ``write_end`` at ff and fs 85 C with mismatch (t_wwl_off_to_pre_ns, cell_flips).
   * - R4
     - The replica kept its estimated load while the data bitlines got extracted wiring: 15
       to 30% more data-RBL load eats the read margin at ss -40 C.
     - high
     - The replica is the 17th column of jerram_array, drawn and extracted with it.
     - ``read_access`` on the extracted array (every macro bench simulates it); ``array_rw``
       in ``signoff/jerram_array.toml``; ``read_margin`` with the drawn lines' capacitance.
       RWL_REP is drawn up the replica column only, so the replica's MIM load was raised to
       61 fF to keep the margin (notes/replica-load-extracted.md).
   * - R5
     - Mismatch and the supply edge never reach the dynamic paths: ``macro_rw`` has one
       draw of 256 cells and a disturbance phase that repeats every five cycles.
     - high
     - Column and row slices with mismatch; a phase sweep over one beat.
     - ``read_margin``, ``write_pulse`` (30 samples each, CI); ``make sweep-phase SPAN=0.77``
       at ss and sf, 8 runs, 0 errors (notes/sweep-phase.md); the whole beat not run
       (pending ``sweep_phase``).
   * - R6
     - A replica detector that trips lower than the data sense tracks a supply dip
       differently; a 120 mV dip uses up the margin at sf and ss, 1.08 V.
     - high
     - The detector is an instance of jerram_sense itself; margin comes from k = 2 and the
       added MIM load only.
     - ``read_margin`` with a disturbance edge at RWL's rise ({tdist}).
   * - R7
     - The self-test controller changes the test port 0.13 ns after CLK rise at ff, inside
       the macro's hold; no check sees it.
     - high
     - Launch the test port on CLK fall, sample DOUT on the fall after a read, constrain the
       port paths in the flow, check hold in the model.
     - ``bist_flow`` (test-port and DOUT paths constrained, slow and fast, CI);
       ``bist_bench`` with the model's hold check (CI); ``make test-mode`` at ss and ff: the
       routed controller found a stuck cell at its word (notes/test-mode.md, not a CI row).
   * - R8
     - The controller and the stock fill's decap cells leak more than their standby share at
       ff 85 C.
     - medium
     - Re-split budget; fill without decaps; standby bench with a 0 V source per block.
     - ``standby`` with the routed controller prints its share beside the core's blocks
       (extracted array, CI): 1.45 uA against its 1.2 uA share, 2.67 uA in all against
       3 uA (pending ``standby_bist_share``); latest, clean-clone CI of commit d1d2bb9: 1.452
       of 2.800 uA.
   * - R9
     - About 24 whole-macro transients at 2 s per simulated ns make CI about an hour.
     - medium
     - Step limit set by the circuit, ``.save`` of measured nodes, one thread a run.
     - The whole ``.ci/run`` wall time and macro_rw's s/ns in the README: clean-clone CI of
       commit d16167f, 63 min 4 s and 483 CPU-minutes, macro_rw 2.8 s of CPU per simulated
       ns (extracted array; over the aim: pending ``ci_time``, ``sim_speed``); latest, commit
       d1d2bb9 with the drawn periphery: 75 min 0 s and 566 CPU-minutes.
   * - R10
     - Writing a 1 over a 0: the undriven write bitline droops to about 0.65 V (ss -40 C)
       while WWL is on, so the written node is held by the weak pull-up alone.
     - high
     - None needed: with mismatch at ff and fs 85 C the undriven bitline droops to 0.69 V
       (fs) and no written or half-selected cell flips back.
     - ``write_end`` rows ``write_end_order`` and ``write_end_flips`` (30 samples, CI).
   * - R11
     - A 50 ps step limit, set to hide a solver failure at the supply node, makes a
       whole-macro transient cost 2.1 s per simulated ns; the next steps would take CI past
       90 minutes.
     - medium
     - The cause is the PSP devices' Newton steps into a new event, not the supply node;
       no larger limit kept read access within 10 ps (notes/sim-step-limit.md), so the
       limit stays and benches were shortened (standby sets its state with .ic).
     - macro_rw's s/ns and the whole ``.ci/run`` wall time in the README; both unmet,
       pending ``sim_speed`` and ``ci_time``.
   * - R12
     - The planned read-margin figure compared DONE with the data bitline's own trip, so a
       replica with its load removed still read about 33% and passed.
     - high
     - Compare the same point of the same path: the data column's latch input against DONE.
     - ``read_margin`` and the planted fault ``replica_load_cut`` (fails it, CI).
   * - R13
     - The model's equation left out the replica detector and DONE buffer (about 0.7 ns at
       ss -40 C): 20 to 27% short.
     - high
     - Add t_det from the replica block run at each corner.
     - ``model_agreement`` prints t_det beside the replica's waveform at every corner (CI);
       the planted fault ``keeper_limiter_missing`` moves i_keep and fails read_margin.
   * - R14
     - Mismatch rows on the whole core would cost 150 to 400 CPU-minutes.
     - medium
     - Mismatch rows on column and row slices, at most about 30 CPU-minutes together, run at
       exactly the named conditions.
     - CI's CPU-minutes per row in the README: the three rows cost 34 in the clean-clone CI
       of commit d16167f (pending ``slice_cost``); in that of commit d1d2bb9 their runs took
       29, 17 and 17 minutes of run time (no process accounting there), and address_race's
       mismatch row 12 runs, 21.5 minutes.
   * - R15
     - Icarus ignores $setuphold, so a hold violation on the test port passes the self-test
       bench by event order.
     - high
     - Setup and hold checked in the model's procedural code, driving X.
     - ``bist_bench`` hold case: the test port 0.1 ns inside the hold gives X and
       BIST_FAIL; 0.1 ns outside it gives no X (run once, not in CI).
   * - R16
     - The periphery's wire estimates followed the planned 4.0 x 2.6 um cell, not the drawn
       6.9 x 3.28 um one: column lines 1.7x and decoder lines 1.26x too short.
     - medium
     - Every estimate at 0.2 fF/um on the drawn pitch, RCLK and DONE to the replica included
       (about 115 um); RCLK, SAE, the DONE buffer and the test-mode select buffers sized for
       their new loads (notes/wire-loads-drawn-pitch.md).
     - ``read_access`` at ss, extracted: 2.90 to 3.05 ns at -40 C, 2.92 to 3.07 ns at 85 C;
       ``read_margin`` (mean - 3 sigma, worst 46.0% at fs 85 C) and ``write_end`` (least
       0.38 ns, no flips) met in the clean-clone CI of commit d16167f. Latest, with the drawn
       decoder and columns and the decoder replica (clean-clone CI of commit d1d2bb9): read
       access 3.72 and 3.77 ns, read_margin 37.3% at fs 85 C, write_end 0.34 ns, no flips.
   * - R17
     - CI had no room for the next step: 95 min and 707 CPU-minutes of the 120 minute cut.
     - medium
     - Slices and the model's core read start from a stored operating point
       (``make nodesets``); power measures 8 cycles; startup settles 20 ns; write_margin
       sweeps slowly only where cells flip; both circuit faults aim at a two-run nominal
       row; the configurations run side by side and all ten macro_rw runs start at once
       (notes/ci-schedule.md).
     - The clean-clone ``.ci/run`` of commit d16167f: 63 min 4 s on 8 cores and 483
       CPU-minutes, within the 75 minute and 560 CPU-minute budget (README, with each
       bench's CPU-minutes); latest, commit d1d2bb9 with the drawn periphery: 75 min 0 s and
       566 CPU-minutes, within the 85 minute and 640 CPU-minute budget.
   * - R18, R22
     - The replica bitline, with its 61 fF MIM load, precharged through a data column's
       0.3 um device: 3.46 ns to 90% against 1.28 ns for a data bitline (ss -40 C), and no
       bench read twice at the shortest phases.
     - medium
     - A 0.9 um precharge PMOS beside the column's in jerram_replica: 1.26 ns
       (notes/replica-precharge-recovery.md). New bench ``read_back_to_back``: two reads at
       8 ns high and 8 ns low on the read_margin slice.
     - Rows ``read_back_to_back`` (second read's margin at least 20%) and
       ``read_back_to_back_data`` at ss -40 C: 78.3% and 78.6% for the two reads, RBL_REP
       at 1.14 V at the second rise, 0 read errors (slice, clean-clone CI of commit
       d16167f); the datasheet's shortest cycle. Latest (slice with the drawn column,
       clean-clone CI of commit d1d2bb9): second read 79.6%, 0 read errors.
   * - R19
     - The standby margin is the thinnest of the binding rows: 2.67 of 3 uA, the routed
       controller 1.45 uA of it.
     - medium
     - Not yet: the controller's supply switch (with its reset synchroniser and output
       clamps on the always-on supply) is not built; the array's write-access leakage was
       measured and floating write bitlines would save 0.11 uA
       (notes/standby-write-bitlines.md). Pending ``standby_bist_share`` and
       ``standby_array_share``.
     - ``standby`` with each block's share on jerram_macro: 2.677 uA at ff, the controller
       1.452 uA (extracted, clean-clone CI of commit d16167f). Latest, with the drawn
       decoder and columns and the decoder replica (clean-clone CI of commit d1d2bb9):
       2.800 uA, the controller 1.452 uA, the control 0.346 uA and the decoder 0.173 uA
       (``standby_row_share``).
   * - R20
     - The array's supply buses run up its left edge on Metal2 where the decoder's wordlines
       arrive; a decoder bringing them in on Metal2 shorts all 32 to the supplies, and the
       array and the decoder each pass DRC and LVS alone.
     - high
     - The drawn decoder (``layout/jerram_rowdec.py``) takes each wordline across the bus
       strip on Metal3 and drops it by a via2 0.45 um short of the array, with no Metal2 of
       its own over the buses; jerram_bank (``layout/jerram_bank.py``) places the array, the
       decoder and the 16 drawn columns at their floorplan origins, with its own configuration.
     - ``signoff run signoff/jerram_bank.toml``: DRC 0, LVS match (the bank with its three
       supplies kept apart), bank_write_read 0 bit errors at tt (extracted bank), SIGNOFF
       PASS in the clean-clone CI of commit d1d2bb9.
   * - R21
     - A drawn data column beside a schematic replica would break the copy the read margin
       rests on: the data column's RBL and SO runs would not be on the detector.
     - high
     - jerram_replica places a jerram_column (write driver idle) as its precharge, keeper and
       detector, and the slices place jerram_column, so both carry the drawn column's
       extraction (SO 1.66 fF, RBL 2.11 fF a column).
     - ``read_margin`` before and after (notes/read-margin-drawn-column.md): mean - 3 sigma
       49.6% to 42.9% at sf -40 C and 46.0% to 40.4% at fs 85 C, 0 read errors (slice with
       the extracted column, signoff sim and the clean-clone CI of commit 2d51d8b: 42.9% and
       40.4%; 47.7% and 37.3% in that of commit d1d2bb9, RWL later behind the decoder
       replica).
   * - R23
     - The CI budget did not close with the levers first named: the decoder's bench with the
       whole array as its load, the column's bench, DRC, LVS and the new fault, and the drawn
       periphery's extraction in every macro bench would have taken CI past 640 CPU-minutes.
     - medium
     - The decoder's bench loads each wordline with its extracted wire capacitance and the
       cells' gate load (``rowdec_select``, about 0.6 CPU-minutes a corner); the
       configurations run side by side; the periphery's extraction measured on macro_rw's
       first 100 ns at tt before it landed: 290 s of user time on the schematic periphery,
       283 s on the drawn one, the same 2,314 time points (notes/periphery-extraction-cost.md).
     - The clean-clone ``.ci/run`` of commit 2d51d8b: 78 min 45 s on 8 cores and 600
       CPU-minutes, within the 85 minute and 640 CPU-minute budget (README); that of commit
       d1d2bb9, with the address_race slice: 75 min 0 s and 566 CPU-minutes.
   * - R24
     - A switched controller rail would start its flops anywhere when TEST_EN rises.
     - high
     - Applies only if the switch of R19 is built; it is not.
     - None yet.
   * - case 1
     - ``read_margin`` measured to SAE's fall, so a replica firing before the -3 sigma data
       bitline could pass while the open latch takes a wrong value.
     - high
     - margin_pct from the data column's latch input to DONE, at least 20 at mean - 3 sigma;
       SAE's rise against the same point printed second.
     - ``read_margin``, ``read_sae_after_data`` (CI).
   * - case 2
     - No bench applied the promised setup, hold and shortest high phase.
     - medium
     - Every macro bench holds each input valid only from 0.5 ns before to 0.3 ns after each
       CLK rise, with the complement at all other times, and CLK high for 8 ns of 20.
     - ``tests/test_benchgen.py`` checks every pin's window; ``macro_rw`` at every corner.
   * - case 3
     - DOUT holding through writes and idle cycles was never judged.
     - medium
     - ``macro_rw`` ends with read, write, idle, read and counts DOUT transitions.
     - Rows ``dout_holds`` and ``bits_strobed`` (every corner, schematic, CI run).
   * - case 4
     - A self-test bench that detects nothing could pass, as misses were not failures.
     - high
     - Every missed fault not on a committed list of expected misses counts as a failure,
       and no stuck-at fault may be on that list.
     - ``bist_bench`` (CI): 5,408 faults, 0 missed, the list of expected misses is empty;
       the planted fault ``bist_element_direction`` leaves three misses and fails it.
   * - case 5
     - One address bit changing at setup: one PMOS lifts the old pre line; RCLK rose first (ss).
     - high
     - Phases wait for a decoder replica; predecoder PMOS 1.0 um, N 1.6 um.
     - ``address_race`` rows (CI of d1d2bb9): phase 0.45 ns after old line.
