# jerram: a 16 x 16 SRAM hard macro on IHP SG13G2

jerram is a 16-word by 16-bit single-port SRAM hard macro in IHP SG13G2 (sg13_lv devices
only, 1.08 to 1.32 V, -40 to 85 C, 50 MHz) for a low-power microcontroller: it promises
zero bit errors on write and read while the CPU core's switching noise rides on its
supply. Its cell is a ten-transistor read-decoupled cell (a 6T core with an upsized write
access pair, and a four-transistor stacked read buffer on its own read wordline driving
one single-ended read bitline); the rest is plain: a static NAND-inverter decoder whose
wordline clocks wait for a replica of its slowest address path, PMOS precharge with a read-bitline keeper, NMOS write drivers, a skewed-inverter sense with an
output latch, and a replica read bitline that times the sense. A March C- self-test
controller in SystemVerilog, taken through the kit's stock OpenROAD flow on
sg13g2_stdcell, can drive the array through a test port, and a timed SystemVerilog
model of the macro, held to the transistors at every corner, serves the controller's
bench and the integrator. Every block is a
hand-written SPICE subcircuit in `cells/`, one block a file, each device with the reason
for its size beside it. The 16 x 16 array and its replica column, the row decoder and the
column periphery are drawn by short KLayout scripts from the kit's device cells on the
array's pitch (`layout/`), placed together as jerram_bank, and every macro bench simulates
the drawn blocks' extracted netlists.

```
 CLK CEN WEN A DIN          TEST_EN BIST_START
  |   |   |  |  |              |        |
  |  +v---v--v--v-+   T*  +----v--------v----+
  |  | tmux 2:1   |<------| bist  March C-   |--> BIST_DONE FAIL ADDR
  |  +-----+------+       | (SV, stdcells)   |<-- DOUT
  |        |              +------------------+
  +--->+---v------------------+
       | ctrl: input latches, |--WCLK,RCLK--> rowdec --WWL[16],RWL[16]--> array 16x16 (10T)
       | ICLK, PREB, WE, SAE, |--RCLK------> replica column -- DONE --> ctrl  (drawn: rowdec,
       | decoder replica      |--PREB,WE,SAE,D--> 16 x column --> DOUT[16]     array, column)
       +----------------------+
```

![jerram_bank, its lower left corner: the decoder's foot, the first columns and the array's bottom rows](doc/jerram_bank.png)

## Results

Every row of the specification and the project's own rows, with the figure of the
project's last run. **Source** says what was simulated: *extracted* is the macro's
hand-written schematic with the capacitance-only extractions of the drawn array, row decoder
and columns in place of theirs (every macro bench), *schematic* is hand-written netlists
with junction areas and estimated wire loads, *slice* is a schematic slice of the macro that
places the extracted drawn column (address_race also the extracted decoder) and carries the
drawn array's extracted capacitance per line. The run: `.ci/run` on a clean clone of commit
d1d2bb9, 2026-12-27 (`signoff run` on every configuration, all corners, 30 fixed-seed
mismatch samples where the row asks, 10 for address_race).

| row | limit | figure | where (worst) | source | status |
|---|---|---|---|---|---|
| write_read_tt: 16 writes, 16 reads (+ read, write, idle, read), 50 MHz, 120 mV p-p 130 MHz square centred on VDD (60 mV either side) | 0 bit errors | 0 of 576 strobed bits | tt | extracted | met |
| write_read: the same at every corner | 0 bit errors | 0 | tt, ss, ff, sf, fs | extracted | met |
| write_read_200mv (stretch): 200 mV p-p, centred on VDD (100 mV either side) | 0 bit errors | 0; and 0 after one-bit address changes with the supply held at the square's low level (address_race_200mv below, ss, slice) | every corner | extracted | met |
| read_access: CLK rise to DOUT, far row, every column, ss 1.08 V | at most 6 ns | 3.77 ns | ss 85 C (3.72 ns at -40 C) | extracted | met |
| read_access_4ns (stretch) | at most 4 ns | 3.77 ns | ss 85 C (3.72 ns at -40 C) | extracted | met |
| hold_snm: 1.08 V, mean - 3 sigma | at least 150 mV | 365 mV | ff 85 C | schematic (cell) | met |
| write_margin: mean - 3 sigma | at least 150 mV | 243 mV | sf -40 C | schematic (cell) | met |
| standby_leakage: ff 1.32 V 85 C, with the routed self-test controller | at most 3 uA | 2.80 uA (ctrl 0.35, decoder 0.17, array 0.44, columns 0.39, controller 1.45) | ff | extracted, routed controller from the kit's cell netlists | met (the controller, the control, the decoder, and the array with its write-access leakage, are over their shares of the leakage budget: pending) |
| average_power: tt, alternating writes and reads | at most 220 uW | 160 uW (3.20 pJ a cycle, 8 cycles after 4 warm-up) | tt | extracted | met |
| startup: 1 us ramp, CLK low, then a write and a read | 0 faults | 0 | every corner | extracted | met |
| model_access_agreement: the timed model's read access against the core's one-cycle read | within 15% | 2.3% (2.0 to 2.3% at the five corners) | ff (1.652 ns against 1.691 ns) | model against extracted | met |
| bist_bench: March C- controller around the model, one fault at a time | 0 failures | 0 (5,408 faults, 0 missed) | | model (Icarus) | met |
| bist_setup_slack, bist_hold_slack: routed controller, slow and fast, 5% derate | at least 0 ns | 0.464 ns, 0.118 ns | slow, fast (BIST_START) | routed (OpenSTA) | met |
| bist_route_violations | 0 | 0 | | routed (OpenROAD) | met |
| dout_holds (project): extra DOUT transitions in macro_rw | 0 | 0 | every corner | extracted | met |
| bits_strobed (project): bits macro_rw strobes | 576 | 576 | every corner | extracted | met |
| read_margin (project): (t_DONE - t_data) / (t_data - t_RWL), mean - 3 sigma, disturbance edge at RWL's rise | at least 20% | 37.3% | fs 85 C (47.7% at sf -40 C) | slice | met |
| read_sae_after_data (project): t_SAE_rise - t_data, mean - 3 sigma | above 0 ns | 0.39 ns | fs 85 C (0.60 ns at sf -40 C) | slice | met |
| read_slice_data (project): wrong DOUT or latch input in the slice read | 0 | 0 | ss, sf -40 C, ss, fs 85 C | slice | met |
| write_pulse (project): far-end WWL width over the worst cell's flip time, mean - 3 sigma | at least 3 | 13.6 | sf -40 C | slice | met |
| write_end_order (project): far-end WWL below 0.3 V to precharge on, every sample | above 0 ns | 0.34 ns | ff 85 C (least of 30 samples) | slice | met |
| write_end_flips (project): written and half-selected cells that flip, every sample | 0 | 0 | ff, fs 85 C | slice | met |
| read_back_to_back (project): the second of two reads at 8 ns high and 8 ns low, margin as read_margin, nominal draw | at least 20% | 79.6%, 0 read errors | ss -40 C | slice | met |
| read_margin_nominal (project): read_margin at the nominal draw, the row the two circuit faults aim at | at least 20% | 74.3% | sf -40 C (76.9% at ss) | slice | met |
| address_race_data, address_race_cells (project): two reads and two writes, each after a one-bit address change at the 0.5 ns setup (13 to 12, 12 to 13, 13 to 9, 9 to 8) between rows of complementary words, supply held at 1.02 V (the 120 mV square's low level) | 0 bits at DOUT, 0 wrong cells | 0, 0 | ss -40 C | slice | met |
| address_race_order (project): RCLK or WCLK through 0.1 VDD after the old row's pre line | above 0 ns | 0.45 ns | ss -40 C | slice | met |
| the same three rows in each of 10 fixed-seed mismatch samples | as above | 0, 0, 0.37 ns (least) | ss -40 C | slice | met |
| address_race_200mv, address_race_200mv_cells (stretch): the same at 0.98 V, the 200 mV square's low level | 0 bits, 0 wrong cells | 0, 0 (the phase 0.36 ns after the old line) | ss -40 C | slice | met |
| array_write_read (jerram_array alone): every word written and read on the drawn array | 0 bit errors | 0 | every corner | extracted | met |
| jerram_array DRC, LVS | 0 errors, match | 0, match | | drawn | met |
| rowdec_select (jerram_rowdec alone): each address's WWL and RWL above 0.9 VDD at the far end of the drawn array's load and back below 0.1 VDD, every other line below 0.1 VDD | 0 wrong lines | 0 (far-end rise 205 ps WWL, 179 ps RWL at ss; 223, 199 ps at fs 85 C) | every corner | extracted decoder | met |
| column_write_read (jerram_column alone): a 0 and a 1 written into the far cell of a 16-cell column and read back to DOUT, each after the other | 0 bit errors | 0 | every corner | extracted column | met |
| bank_write_read (jerram_bank): the farthest and nearest words written with complementary data and read back | 0 bit errors | 0 | tt | extracted bank | met |
| jerram_rowdec, jerram_column, jerram_bank DRC, LVS | 0 errors, match | 0, match | | drawn | met |

The drawn blocks' areas (signoff's figure of each layout): jerram_array 6,341 um2 (120.0 um
x 52.8 um with its supply buses, on a cell pitch of 6.9 um x 3.28 um), jerram_rowdec 1,478
um2 (23.2 um x 63.9 um, within its 25 um width), jerram_column 142 um2 (6.9 um x 20.5 um,
placed 16 times, within its 30 um height), and jerram_bank, the three placed together at
their floorplan origins, 10,288 um2 (140.9 um x 73.0 um); the control, the test-mode mux, the
replica's periphery and the self-test controller are not placed with them yet. The lock now
also holds the limits of those blocks drawn and of the whole core and macro (the fourth and
fifth steps); their configurations stand open with every row in `signoff/pending`.
The array's wires add 27.8 fF to a write wordline, 22.4 fF to a read wordline, 12.0 fF to a read bitline and 8 to 11 fF to a write bitline
(notes/array-extracted-capacitance.md). The drawn decoder, driving each wordline as the drawn array loads it, raises
the far end (10-90%) in 205 ps (WWL) and 179 ps (RWL) at ss -40 C and 223 and 199 ps at fs
85 C (`rowdec_select`, extracted decoder, CI run), and the schematic decoder into the whole
drawn array in 219 and 182 ps at ss 85 C (`wl_edge`, run outside CI with `signoff sim`), over the 150 ps first-cut rule; the rows above hold with it. The read
sense trips at 0.56 to 0.60 VDD (`sense_trip`, schematic, every corner, run outside CI). Both stand in `signoff/pending`,
out of reach after three recorded attempts each: a faster wordline costs the decoder more than its
share of standby current, and a static sense inverter's trip at ss stays near VDD - |Vtp|
(`notes/rowdec-edge-85c.md`, `notes/sense-trip.md`).

Cost in CI: 566 CPU-minutes in all and 75 min of wall on 8 cores (user and system time of
the whole `.ci/run`, `/usr/bin/time -v`). The benches' runs took, in minutes of run time
summed over each bench's runs (one thread a run; the model configuration's ten runs at once
share the 8 cores, so each figure is above the bench's CPU time): macro_rw 471 (ten runs),
startup 50, read_margin 29 (122 runs), address_race 22 (12 runs), read_access 21, write_pulse
17, write_end 17, power 15, write_margin 12, standby 7, hold_snm 5 and read_back_to_back 0.5;
model_agreement, the self-test bench and flow, the drawn blocks' configurations, the tests,
layout and faults take the rest. The record before this one (600 CPU-minutes, 79 min, commit
2d51d8b) gave each bench's CPU time from the kernel's process accounting, which this run did
not have.

Design notes: `notes/` (design failures with cause and fix, the crossings of the
specification's ranges, the I_off measurement, the solver's step limit). The design
review table is `doc/design_review.rst`.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

    make demo     # macro_rw at the typical corner: each address's written and read word (30 CPU-minutes, one core)
    make check    # the product code's tests, then `signoff run` on each configuration in signoff/

`.ci/run` is what CI runs: it installs what it uses, regenerates the array netlist and
the bench stimulus and checks they match the committed ones, draws the blocks, takes the
self-test controller through the stock flow (`make bist-flow`), runs `make check` and
prints `signoff/pending`. The configurations run side by side, and the model's with at least ten runs at once, so that
its ten macro_rw runs start together (`notes/ci-schedule.md`); the slices and the model's
one-cycle core read start from the typical corner's operating point as `.nodeset` guesses
(`make nodesets`). Recorded: the whole `.ci/run` of commit d1d2bb9 passed from a clean
clone (exit 0; jerram_array, jerram_rowdec, jerram_column and jerram_bank SIGNOFF PASS,
jerram and the six configurations of blocks not drawn yet SIGNOFF OPEN with every open item
in `signoff/pending`) in 75 min 0 s wall on 8 cores and 566 CPU-minutes (user and system
time of the whole run, `/usr/bin/time -v`), within the 85 minute and 640 CPU-minute budget
of the drawn periphery and over the 30 minute and 200 CPU-minute aim. The ten macro_rw runs
take most of them; the drawn decoder's and columns'
extraction adds no time points to it (`notes/periphery-extraction-cost.md`), and its 50 ps
step limit stays (`notes/sim-step-limit.md`).

Longer runs are make targets whose results are recorded: `make sweep-phase SPAN=0.77`
(macro_rw over one step of the disturbance's phase grid at ss and sf, 8 runs, 0 errors,
`notes/sweep-phase.md`; the whole beat has not been run), `make test-mode` (jerram_macro,
the routed controller with jerram_core, in ngspice at ss and ff, finding a planted stuck cell at its
word, `notes/test-mode.md`). The crossings of the specification's ranges were run once,
outside CI, with `sweeps/crossings.toml` and `sweeps/crossings_array.toml` (outside
`signoff/`, so CI does not run them); their table is `notes/crossings.md`. `make plots
BUILD=...` writes `doc/figures.md` (every row at every corner) and the datasheet's plots
from a whole `signoff run`'s folder.

The datasheet is `doc/datasheet.md`.

Tools the project needs: ngspice (with the kit's OSDI models), the IHP SG13G2 kit under
`$PDK_ROOT`, python3 with numpy, pytest, klayout and matplotlib, Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME` (Yosys, OpenROAD, OpenSTA), GNU make, and **`signoff`**, the
machine's sign-off command. `signoff run signoff/jerram.toml` judges every row; only its
last line **SIGNOFF PASS** means the macro is signed off. While rows stand in
`signoff/pending` (the list of what is unmet or not built yet, with reasons), that line
is not reached.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file: jerram_cell, jerram_array (generated by `jerram/array_netlist.py`), jerram_rowdec, jerram_predec, jerram_wldrv, jerram_pre, jerram_wdrv, jerram_sense, jerram_replica, jerram_ctrl, jerram_latch, jerram_dly, jerram_tmux, jerram_column (one column's pre, wdrv and sense), jerram_bank (the drawn array, decoder and columns, instances only), jerram_core (instances only), jerram_macro (jerram_core with the routed self-test controller, instances only) |
| `layout/` | the drawing scripts of jerram_array, jerram_rowdec and jerram_column, the placement script of jerram_bank, and their plot |
| `benches/` | plain hand-written ngspice decks and the self-test controller's Icarus bench; the macro benches include stimulus files that `jerram/benchgen.py` writes to `tests/cases/` (`make benches`), and the slices and the core read include their typical operating point as `.nodeset` guesses, which `jerram/nodeset.py` writes there (`make nodesets`, outside CI) |
| `model/` | the timed SystemVerilog model of the macro and its one-read Icarus bench |
| `rtl/` | the March C- self-test controller (SystemVerilog) |
| `flow/` | the controller's stock OpenROAD flow script, its constraints and settings, and the routed netlist's SPICE writer |
| `signoff/` | `jerram.toml` (kind models) and `jerram_array.toml` (kind analog, the drawn array), their locked limits, `pending`; `jerram_rowdec.toml`, `jerram_column.toml` and `jerram_bank.toml` (kind analog) with their locked limits, for the drawn decoder, the drawn column periphery and the bank that places them with the array; `jerram_ctrl.toml`, `jerram_tmux.toml`, `jerram_replica.toml`, `jerram_din.toml`, `jerram_core.toml` and `jerram_macro.toml`, which include the locked limits of blocks not drawn yet, each row of them in `pending` |
| `sweeps/` | configurations for runs outside CI (the crossings) |
| `jerram/` | product code: butterfly margin extraction, the layout rule check (LU.b, wide-metal spacing), the array netlist and stimulus generators, the model's parameter extraction (model_agreement), the self-test bench's runner, the operating-point guesses, the datasheet's tables and plots, the demo and the phase sweep |
| `tests/` | tests of the product code; `tests/cases/` test inputs the project writes, `tests/faults/` the planted faults |
| `notes/`, `doc/` | design failures and measurements; the datasheet, its figure table and plots, and the review table |
