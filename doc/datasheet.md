# jerram datasheet

jerram is a 16-word by 16-bit single-port SRAM hard macro in IHP SG13G2, built from the
kit's sg13_lv devices only. It runs from one supply of 1.08 to 1.32 V, from -40 to 85 C, at
50 MHz, and keeps its data with the clock stopped. A March C- self-test controller, written
in SystemVerilog for sg13g2_stdcell, can take over the array through a test port.

Every figure below names its source: *extracted* is the macro's hand-written schematic
with the capacitance-only extractions of the drawn array, row decoder and columns in place
of theirs, *schematic* is the hand-written netlists with junction areas and estimated wire
loads, *slice* is a schematic slice of the macro that places the extracted drawn column and
carries the drawn array's extracted capacitance per line,
and *model* is the timed SystemVerilog model. Unless a figure says otherwise it comes from
the clean-clone CI run named in the README (`signoff run` on every configuration), and
`figures.md` beside this file lists every row at every corner from that run.

## Operation

Every operation starts on the rising edge of CLK. The inputs pass through transparent
latches that close at CLK's rise, so they need only a short setup and hold around it. With
CEN low, WEN low writes DIN to word A and WEN high reads word A. A read drives DOUT once,
at most t_acc after CLK's rise, and DOUT then holds through later writes and idle cycles
until the next read. With CEN high nothing happens and DOUT holds.

The read is self-timed. CLK's rise raises the read wordline of word A and of the replica
column, whose two hard-wired cells discharge a read bitline loaded like a data column's
plus an added capacitance. When the replica's detector (a copy of the data column's sense
inverter) trips, DONE starts a fixed sense-enable pulse, the output latches load the
sensed data and close at the pulse's fall, and only then does the wordline fall and
precharge return. A write raises the write wordline of word A for a time set by a delay
line, and precharge returns only after the far end of the wordline is below threshold.
Both wordline clocks wait after CLK's rise for a replica of the decoder's slowest address
path, so the previous address's row is down before the new row's wordline rises, even when
a single address bit changes at the setup edge.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | rising edge starts an operation |
| CEN | input | chip enable, active low: 1 = no operation, DOUT holds |
| WEN | input | write enable, active low: 0 = write DIN to A, 1 = read A |
| A[3:0] | input | word address |
| DIN[15:0] | input | write data |
| DOUT[15:0] | output | read data, changes once a read |
| TEST_EN | input | 1 = the self-test controller drives the array and the functional inputs are ignored; 0 = functional, the controller held in reset |
| BIST_START | input | sampled on CLK; a 0-to-1 step while TEST_EN = 1 starts a March C- run |
| BIST_DONE | output | the run has ended (registered) |
| BIST_FAIL | output | some read mismatched (registered) |
| BIST_ADDR[3:0] | output | address of the first mismatching read (registered) |
| VDD, VSS | supply | one supply, no other bias |

The transistor netlist of the whole macro, `jerram_macro`, places `jerram_core` and the
routed self-test controller and splits VDD into VDD_CTRL, VDD_ROW, VDD_ARRAY, VDD_COL and
VDD_BIST (the controller) so that the benches can measure each block's current; they are one
net in use. The core's test port (TCEN, TWEN, TA, TD) is an internal net driven by the
controller.

## Timing

```
            |<------------- 20 ns (50 MHz) ------------->|
             ______________________                        ______
CLK  _______/    high >= 8 ns      \______ low >= 8 ns ___/
     ____  ___________  _____________________________________  ___
A,D  ____><___valid___><_____________ don't care ____________><___
            ^ setup 0.5 ns before, hold 0.3 ns after the rise
DOUT ===========================X====== new word, holds =========
            |<-- t_acc <= 6 ns ->|
```

| parameter | value | source |
|---|---|---|
| clock period | 20 ns (50 MHz) | every macro bench |
| CLK high and low phase | at least 8 ns each (40 to 60% duty) | every macro bench runs with 8 ns high |
| shortest cycle, read after read | 16 ns (8 ns high, 8 ns low): at ss 1.08 V -40 C the replica bitline is back at 90% of VDD 6.7 ns after the first CLK rise, as the data bitline is, and the second read's margin is 79.6% against 66.9% for the first | `read_back_to_back`, ss -40 C, nominal draw, slice |
| setup of CEN, WEN, A, DIN to CLK rise | 0.5 ns | every macro bench holds each input valid only from 0.5 ns before to 0.3 ns after each rise, the complement otherwise (macro_rw at every corner, extracted); `address_race` changes one address bit at that edge (ss, 1.02 V, slice with the extracted decoder) |
| hold of the same after CLK rise | 0.3 ns | as above |
| read access, CLK rise to DOUT 50% into 20 fF | at most 6 ns; 3.77 ns at ss 1.08 V 85 C, 3.72 ns at -40 C | `read_access`, extracted |
| DOUT after a write or idle cycle | no change | `macro_rw` row dout_holds, every corner, extracted |

The self-test controller launches its test port on CLK's fall, about 10 ns from either
latch edge, and compares DOUT on the fall after a read, which leaves 4 ns beyond the 6 ns
access limit.

## Operating conditions and corners

| corner | devices | VDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| ss | slow | 1.08 V | -40 C (85 C where a row asks) | worst case |
| ff | fast | 1.32 V | 85 C | best case |
| sf | slow N, fast P | 1.08 V | -40 C | typical |
| fs | fast N, slow P | 1.08 V | 85 C | typical |

The functional rows run with a 120 mV peak-to-peak, 130 MHz square disturbance centred on
VDD behind 2 ohm, so the supply at the macro swings 60 mV either side of VDD (100 mV either
side in the 200 mV stretch row), the noise of the CPU core beside the macro.

## Results

| figure | limit | result | worst at | source |
|---|---|---|---|---|
| bit errors, 16 writes then 16 reads and a read-write-idle-read tail, 50 MHz, 120 mV disturbance | 0 | 0 of 576 strobed bits | every corner | extracted |
| the same with 200 mV (stretch) | 0 | 0 | every corner | extracted |
| reads and writes after a one-bit address change at the setup edge, supply held at 1.02 V (the 120 mV square's low level): bit errors, wrong cells | 0 | 0, 0 (nominal and 10 mismatch samples); RCLK or WCLK 0.37 ns or more after the old row's pre line | ss -40 C | slice |
| the same at 0.98 V, the 200 mV square's low level (stretch) | 0 | 0, 0; the phase 0.36 ns after the old line | ss -40 C | slice |
| read access | at most 6 ns (stretch 4 ns) | 3.77 ns | ss 85 C | extracted |
| hold static noise margin at 1.08 V, mean - 3 sigma | at least 150 mV | 365 mV | ff 85 C | schematic, one cell |
| write margin (VDD - WWL at the flip), mean - 3 sigma | at least 150 mV | 243 mV | sf -40 C | schematic, one cell |
| standby current, CLK low, CEN high | at most 3 uA | 2.800 uA with the controller | ff 1.32 V 85 C | extracted |
| average power, alternating writes and reads | at most 220 uW | 160 uW (3.20 pJ a cycle) | tt 1.2 V 27 C | extracted |
| start-up faults after a 1 us supply ramp with CLK low | 0 | 0 | every corner | extracted |
| read margin, (t_DONE - t_data) / (t_data - t_RWL), mean - 3 sigma | at least 20% | 37.3% | fs 85 C | slice |
| SAE after the data column's latch input, mean - 3 sigma | above 0 | 0.39 ns | fs 85 C | slice |
| write wordline width over the slowest cell's flip time, mean - 3 sigma | at least 3 | 13.6 | sf -40 C | slice |
| far-end WWL off before precharge returns, every sample | above 0 | 0.34 ns | ff 85 C | slice |
| model read access against the transistors | within 15% | 2.3% | ff | model against extracted |
| self-test bench failures | 0 | 0 of 5,408 faults missed | | model (Icarus) |
| controller setup and hold slack, slow and fast, 5% derate | at least 0 | 0.464 ns, 0.118 ns | | routed (OpenSTA) |
| controller route and antenna violations | 0 | 0 | | routed (OpenROAD) |

### Read access against corner

![read access by corner](read_access.png)

### Read waveform

The slow-corner read of the farthest row. The replica bitline falls more slowly than the
data bitline by design, DONE follows its trip, and SAE loads the latch while the data
bitline is already low.

![read waveform at ss](read_wave.png)

### Cell stability

![hold butterfly at ff 85 C](butterfly.png)

## Timing model

`model/jerram_model.sv` is the macro's timing view: a behavioural SystemVerilog model with
the same pins and a 16 x 16 store. It times DOUT along the path that sets it in the
transistors, the replica column:

    t_acc = t_clk_rwl + c_rep * dv_rep / (k * i_cell - i_keep) + t_det + t_done_sae + t_sae_dout

Each parameter comes from a block simulation at the corner (`model_agreement`, which also
reads the whole core once on the extracted array and compares). The replica term includes
the charge the rising replica wordline couples into its bitline (about 8.2 fF). The data
bitline's own delay is kept only as a check: if the data column's latch input would
arrive after SAE, DOUT goes X. Setup and hold of every input are checked against CLK's
rise in plain procedural code, and a violation drives X into the store or onto DOUT.

| corner | model | transistors | error | t_clk_rwl | replica term | t_det | t_done_sae | t_sae_dout |
|---|---|---|---|---|---|---|---|---|
| tt | 2.270 ns | 2.317 ns | 2.0% | 0.953 / 0.954 | 0.338 / 0.372 | 0.460 / 0.457 | 0.158 / 0.156 | 0.361 / 0.378 |
| ss | 3.643 ns | 3.720 ns | 2.1% | 1.486 / 1.485 | 0.597 / 0.643 | 0.768 / 0.769 | 0.251 / 0.246 | 0.542 / 0.577 |
| ff | 1.652 ns | 1.691 ns | 2.3% | 0.706 / 0.706 | 0.238 / 0.267 | 0.319 / 0.319 | 0.120 / 0.121 | 0.268 / 0.277 |
| sf | 2.881 ns | 2.946 ns | 2.2% | 1.194 / 1.193 | 0.480 / 0.523 | 0.577 / 0.578 | 0.196 / 0.194 | 0.434 / 0.459 |
| fs | 2.872 ns | 2.932 ns | 2.0% | 1.198 / 1.199 | 0.419 / 0.464 | 0.594 / 0.590 | 0.204 / 0.202 | 0.457 / 0.477 |

Terms are model / transistor waveform, in ns (`model_agreement` in the clean-clone CI
of commit d1d2bb9, drawn array, decoder and columns extracted; the limit is 15% at every
corner). The model reads short at every corner, mostly in the replica term, because its
currents are averaged over the swing. The model file's default parameters are this run's
typical-corner ones (the tt row); each other corner's come from `model_agreement` at that
corner, which passes them in.

## Self-test

`rtl/jerram_bist.sv` runs March C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0;
down r0) over the 16 words with the data backgrounds 0000, 5555, 3333, 0F0F and 00FF (hex),
800 cycles in all. It samples BIST_START on CLK's rise like every other input, runs its
sequencer on CLK's fall, launches the test port on the fall and compares each read on the
fall after it. BIST_FAIL and BIST_ADDR keep the first failing read until a new start or
TEST_EN = 0; TEST_EN = 0 resets it at once and its release passes two flops. It holds 21
flops.

The controller's Icarus bench (`bist_bench`) runs it around the timed model and injects one
fault at a time into the model's store:

| faults | count | caught, at the victim's word |
|---|---|---|
| stuck-at 0 and 1, every cell | 512 | 512 |
| transition up and down, every cell | 512 | 512 |
| inversion, idempotent and state coupling between words (three aggressors a victim: the words above, below and 8 away, same and other column) | 960 | 960 |
| the same couplings inside a word, every ordered pair of bits | 2,400 | 2,400 |
| stuck-at and transition again with a 5.97 ns read access and a 40% duty clock | 1,024 | 1,024 |

The list of expected misses is empty. The bench also checks that no output is unknown
after reset, that a fault-free run ends without BIST_FAIL, and that the test port landing
0.1 ns inside the macro's hold gives X and BIST_FAIL. With every ordered pair of words as
aggressor and victim (`python3 -m jerram.bist_bench --all-word-pairs`, run once outside
CI on the bench as committed with this datasheet) 9,248 of 9,248 faults were caught. The
bench splits each build's faults over four simulators, and a coupling fault's run ends at
its first BIST_FAIL; stuck-at and transition faults run the whole March, so BIST_DONE
after a failure is checked on every cell.

Through the stock flow (`flow/bist_flow.sh`, slow and fast Liberty corners, 5% derate,
fill without decap cells) the routed controller has a worst setup slack of 0.464 ns and a
worst hold slack of 0.118 ns, both on BIST_START, and no route or antenna violations. The
test-port paths have 5.28 ns of setup and 8.04 ns of hold slack against the macro's 0.5 ns
setup and 0.3 ns hold, and DOUT 0.94 ns of setup slack against the 6 ns access limit.

In ngspice, the routed controller (the kit's cell netlists) with jerram_core on the
extracted array found a cell held at 1 in word 1 at ss and at ff: BIST_FAIL rose with
BIST_ADDR = 1 on the compare of the first r0 of that word (`make test-mode`, not a CI row,
run on 2026-12-26 on the controller netlist the flow writes now, about 33 CPU-minutes a
corner, and again at ss and ff on jerram_macro, which places both; `notes/test-mode.md`).

## Power

Split by block from the benches' own 0 V sources, with the drawn array, decoder and
columns extracted (clean-clone CI of commit d1d2bb9). Standby includes the routed self-test
controller held in reset; average power is without it, as the specification asks.

| block | standby, ff 1.32 V 85 C | average power, tt 1.2 V 27 C |
|---|---|---|
| control, input latches, test mux and decoder replica | 0.346 uA | 79.0 uW |
| decoder and wordline drivers | 0.173 uA | 35.5 uW |
| array and replica cells | 0.442 uA | 1.9 uW |
| column periphery and replica periphery (in standby with the array cells' leakage into the precharged bitlines, about 0.22 uA: 0.14 uA write access, 0.09 uA read buffers) | 0.388 uA | 43.4 uW |
| self-test controller (routed, 21 flops, fill without decaps) | 1.452 uA | not included |
| total | 2.800 uA | 159.8 uW |

Average power rose from 110 uW with the periphery's estimated wires to 150 uW with the
drawn decoder and columns: their extracted lines (the predecoder lines at 28 to 35 fF
against 10.5 fF, SAE, PRE_B and WE at about 65 to 70 fF along the columns) and the stronger
SAE buffer and input-latch outputs they needed (`notes/sae-drawn-column-load.md`,
`notes/decoder-address-race.md`). The decoder replica, which switches its pre line's load
on every cycle, and the wider predecoder add about 10 uW (`notes/decoder-one-bit-race.md`).

The controller is above the 1.2 uA share of the leakage budget it was given, and the array,
counted with its cells' leakage into the precharged bitlines (about 0.67 uA, or 0.58 uA with
the write-access leakage alone), above its 0.5 uA (`notes/standby-column-pin.md`); the macro
stays under its 3 uA limit. Write bitlines left floating in standby would save about 0.11 uA
for a precharge before the first write; holding them low would save nothing
(`notes/standby-write-bitlines.md`, one column scaled by 16). The sequence keeps them precharged.

## Area

The array, the row decoder and the column periphery are drawn by short KLayout scripts from
the kit's device cells, and placed together as jerram_bank (`layout/jerram_bank.py`):

| block | size | area | drawn by |
|---|---|---|---|
| jerram_array, 16 x 16 cells and the replica column | 120.0 um x 52.8 um | 6,341 um2 | `layout/jerram_array.py` |
| jerram_rowdec, 32 wordline drivers, predecoders, address inverters | 23.2 um x 63.9 um | 1,478 um2 | `layout/jerram_rowdec.py` |
| jerram_column, one data column's periphery (16 placed) | 6.9 um x 20.5 um | 142 um2 | `layout/jerram_column.py` |
| jerram_bank, the three placed together | 140.9 um x 73.0 um | 10,288 um2 | `layout/jerram_bank.py` |

The cell pitch is 6.9 um by 3.28 um. The control, the test-mode mux, the replica's own
periphery and the self-test controller are not placed with the bank yet, so the macro's
area is not known. The self-test controller is placed and routed on a 140 um by 140 um die
by the stock flow.

The decoder sits left of the array in the array's own frame, its wordlines ending at x = 0
where the array's start. Each array row holds its WWL and RWL drivers side by side, and the
address inverters and both predecoders sit in three rows below row 0, on a 3.6 um pitch. The
wordlines cross the array's supply buses on Metal3 and drop to Metal2 0.45 um short of the
array. The decoder's VSS rails meet the array's, while its VDD rails stop short of the array
so that the decoder keeps its own supply. With each wordline loaded as the drawn array loads
it, the far-end rise (10-90%) of row 15 is 205 ps (WWL) and 179 ps (RWL) at ss 1.08 V -40 C,
223 ps and 199 ps at fs 1.08 V 85 C (the slowest corner), and 173 ps and 151 ps at tt
(`rowdec_select`, extracted decoder, wire resistance estimated at 0.5 ohm/um).

The column is placed 16 times directly below the array, so the bitlines continue straight
down on Metal3. From the array edge down it holds the write driver, the precharge devices,
the keeper and sense inverter, the output latch's input and its SAE inverter, and the latch
feedback with the DOUT buffer. PRE_B, WE and SAE cross it on Metal2 and join in the next
column; D and DOUT leave at the bottom edge on Metal3. The replica's precharge, keeper and
detector are one more jerram_column, so its detector carries the data columns' wiring.

| column wiring, extracted, one column | capacitance |
|---|---|
| RBL (array edge to the sense gates) | 2.1 fF |
| SO | 1.7 fF |
| PRE_B, WE, SAE | 2.1, 2.3, 3.1 fF |
| all nets | 26.2 fF |

These are Magic's capacitance-only extraction summed per net (`signoff run
signoff/jerram_column.toml`). The column alone writes and reads its far cell back to DOUT
with no error at every corner (`column_rw`, extracted column, schematic cells with the drawn
array's bitline capacitance), and the bank writes and reads back its farthest and nearest
words (`bank_rw`, extracted bank, tt).

![the bank's lower left corner: the decoder's foot, the first columns and the array's bottom rows](jerram_bank.png)

![the array's corner by the replica column](jerram_array.png)

![the decoder's address inverters, predecoders and first rows](jerram_rowdec.png)

![one data column's periphery, the array's edge at the top](jerram_column.png)
