# jerram: a 16 x 16 SRAM hard macro on IHP SG13G2

jerram is a 16-word by 16-bit single-port SRAM hard macro in IHP SG13G2 (sg13_lv devices
only, 1.08 to 1.32 V, -40 to 85 C, 50 MHz) for a low-power microcontroller: it promises
zero bit errors on write and read while the CPU core's switching noise rides on its
supply. Its cell is a ten-transistor read-decoupled cell (a 6T core with an upsized write
access pair, and a four-transistor stacked read buffer on its own read wordline driving
one single-ended read bitline); the rest is plain: a static NAND-inverter decoder, PMOS
precharge with a read-bitline keeper, NMOS write drivers, a skewed-inverter sense with an
output latch, and a replica read bitline that times the sense. Every block is a
hand-written SPICE subcircuit in `cells/`, one block a file, each device with the reason
for its size beside it.

```
 CLK CEN WEN A DIN          TEST_EN BIST_START
  |   |   |  |  |              |        |
  |  +v---v--v--v-+   T*  +----v--------v----+
  |  | tmux 2:1   |<------| bist  March C-   |--> BIST_DONE FAIL ADDR     (not built yet:
  |  +-----+------+       | (SV, stdcells)   |<-- DOUT                     the test port T*
  |        |              +------------------+                             is brought out)
  +--->+---v------------------+
       | ctrl: input latches, |--WCLK,RCLK--> rowdec --WWL[16],RWL[16]--> array 16x16 (10T)
       | ICLK, PREB, WE, SAE  |--RCLK------> replica column -- DONE --> ctrl
       +----------------------+--PREB,WE,SAE,D--> 16 x (pre + wdrv + sense) --> DOUT[16]
```

## Results

Every row of the specification, with the figure this project's last runs gave. All
transistor figures come from the **schematic** (hand-written netlists with junction
areas and estimated wire loads; the array is not drawn yet), through `signoff`.
The run: `.ci/run` on a clean clone (2026-12-25, `signoff run signoff/jerram.toml`, all
corners, 30 fixed-seed mismatch samples on the cell rows). Source: schematic throughout.

| row | limit | figure | where (worst) | status |
|---|---|---|---|---|
| write_read_tt: 16 writes, 16 reads (+ read, write, idle, read), 50 MHz, 120 mV p-p 130 MHz disturbance | 0 bit errors | 0 of 576 strobed bits | tt | met |
| write_read: the same at every corner | 0 bit errors | 0 | tt, ss, ff, sf, fs | met |
| write_read_200mv (stretch): 200 mV p-p | 0 bit errors | 0 | every corner | met |
| read_access: CLK rise to DOUT, far row, every column, ss 1.08 V | at most 6 ns | 2.65 ns | ss 85 C (2.63 ns at -40 C) | met on the schematic; the drawn array is not built (pending) |
| read_access_4ns (stretch) | at most 4 ns | 2.65 ns | ss 85 C | met on the schematic |
| hold_snm: 1.08 V, mean - 3 sigma | at least 150 mV | 365 mV | ff 85 C | met |
| write_margin: mean - 3 sigma | at least 150 mV | 243 mV | sf -40 C | met |
| standby_leakage: ff 1.32 V 85 C | at most 3 uA | 1.15 uA (ctrl 0.18, decoder 0.15, array 0.44, columns 0.38) | ff | met without the self-test controller (not built; pending) |
| average_power: tt, alternating writes and reads | at most 220 uW | 104 uW (2.08 pJ a cycle) | tt | met |
| startup: 1 us ramp, CLK low, then a write and a read | 0 faults | 0 | every corner | met |
| model_access_agreement | within 15% | not measured | | not built (pending) |
| bist_bench, bist_setup_slack, bist_hold_slack, bist_route_violations | 0 / >= 0 ns / >= 0 ns / 0 | not measured | | not built (pending) |
| project row dout_holds: extra DOUT transitions in macro_rw | 0 | 0 | every corner | met |
| project row bits_strobed: bits macro_rw strobes | 576 | 576 | every corner | met |

Design notes: `notes/` (design failures with cause and fix, the off-current
measurement, and `notes/review.md`, the design review table).

## Use

Two commands do all the set-up on a fresh machine with the tools below:

    make demo     # macro_rw at the typical corner: each address's written and read word
    make check    # the product code's tests, then `signoff run` on each configuration in signoff/

`.ci/run` is what CI runs: it installs what it uses, regenerates the array netlist and
the macro benches and checks they match the committed ones, runs `make check` and prints
`signoff/pending`. Recorded: the whole `.ci/run` took 53 min wall on 8 cores from a clean
clone (366 CPU-minutes), against the 30 minute aim; macro_rw costs about 2.1 s per
simulated ns (730 ns in 26 min at tt, eight runs side by side), against the 0.5 s/ns
target (both stand in `signoff/pending`). `make sweep-phase` (macro_rw over one beat of
the disturbance phase at ss and sf) is a long target and has not been run yet.

Tools the project needs: ngspice (with the kit's OSDI models), the IHP SG13G2 kit under
`$PDK_ROOT`, python3 with numpy and pytest, GNU make, and **`signoff`**, the machine's
sign-off command. `signoff run signoff/jerram.toml` judges every row; only its last line
**SIGNOFF PASS** means the macro is signed off. While rows stand in `signoff/pending`
(the list of what is unmet or not built yet, with reasons), that line is not reached.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one block a file: jerram_cell, jerram_array (generated by `jerram/array_netlist.py`), jerram_rowdec, jerram_pre, jerram_wdrv, jerram_sense, jerram_replica, jerram_ctrl, jerram_tmux, jerram_core (instances only) |
| `benches/` | plain ngspice decks; the macro benches are generated by `jerram/benchgen.py` (`make benches`) |
| `signoff/` | `jerram.toml` (kind models), the locked limits `jerram.limits.toml`, `pending` |
| `jerram/` | product code: butterfly margin extraction, the array netlist and bench generators, the demo and the phase sweep |
| `tests/` | tests of the product code |
| `notes/` | design failures, the I_off note, the review table |
