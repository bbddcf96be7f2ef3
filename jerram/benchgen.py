"""Writes the macro benches that drive jerram_core with a cycle pattern.

macro_rw, read_access, power, standby and startup all run the whole core from its
pins; their stimulus is a list of cycles turned into piecewise-linear sources, which
no one writes by hand. This module holds that pattern logic and writes each deck
(benches/NAME.sp) with a first line that says it is generated here.

Pin timing follows the architecture's timing budget: CLK rises every 20 ns (50 MHz)
and stays high 8 ns, the shortest high phase allowed; each input holds its valid value
only from SETUP_NS before to HOLD_NS after a CLK rise and its complement at every other
time, so a latch that opens late or closes early sees the wrong value.

Run: python3 -m jerram.benchgen  (from the project root; `make benches` does it).
"""

import sys
from dataclasses import dataclass
from pathlib import Path

WORDS = 16
BITS = 16
PERIOD_NS = 20.0       # 50 MHz
HIGH_NS = 8.0          # the shortest CLK high phase the specification allows
T0_NS = 10.0           # first CLK rise; the macro settles with CLK low before it
EDGE_NS = 0.1          # input and CLK source edges
SETUP_NS = 0.5         # inputs valid from this long before a CLK rise ...
HOLD_NS = 0.3          # ... to this long after it
STROBES_NS = (6.0, 19.5)   # DOUT strobes after each read's CLK rise
R_IN_OHM = 1000        # input source impedance
R_CLK_OHM = 200        # CLK source impedance
C_DOUT_F = "20f"       # DOUT load
VDIST_PP = 0.12        # supply disturbance, volts peak to peak
F_DIST_HZ = 130e6      # disturbance frequency
R_SUP_OHM = 2          # supply source impedance

SUPPLIES = ("VDD_CTRL", "VDD_ROW", "VDD_ARRAY", "VDD_COL")


def word(addr):
    """The address-unique data word of macro_rw: a multiplicative hash (0x9E37 is odd,
    so the map is one-to-one on 16 bits) that gives each column both values."""
    return (0x9E37 * (addr + 1)) & 0xFFFF


@dataclass
class Cycle:
    op: str            # "w" write, "r" read, "i" idle (CEN high)
    addr: int
    data: int          # DIN during the cycle (writes: the word written)


def rise_ns(k, t0=T0_NS):
    return t0 + k * PERIOD_NS


def pin_values(cyc):
    """Valid values of every input pin in one cycle, as a dict pin -> 0/1."""
    v = {"CEN": 1 if cyc.op == "i" else 0, "WEN": 0 if cyc.op in ("w", "i") else 1}
    for b in range(4):
        v[f"A{b}"] = (cyc.addr >> b) & 1
    for b in range(BITS):
        v[f"DIN{b}"] = (cyc.data >> b) & 1
    return v


def pin_pwl(cycles, pin, t_end_ns, t0=T0_NS):
    """PWL points (ns, level 0/1) for one input pin: the valid value from SETUP before
    to HOLD after each rise; right after the hold, the complement of that value; from
    the middle of the low phase, the complement of the next cycle's value. So each
    latch closing sees the opposite level just before its setup time and just after
    its hold time."""
    vals = [pin_values(c)[pin] for c in cycles]
    level = 1 - vals[0]                      # before the first cycle: its complement
    pts = [(0.0, level)]

    def move(t_start, new):
        nonlocal level
        if new != level:
            pts.append((t_start, level))
            pts.append((t_start + EDGE_NS, new))
            level = new

    for k, val in enumerate(vals):
        t = rise_ns(k, t0)
        move(t - SETUP_NS - EDGE_NS, val)
        move(t + HOLD_NS, 1 - val)
        if k + 1 < len(vals):
            move(t + HIGH_NS + (PERIOD_NS - HIGH_NS) / 2, 1 - vals[k + 1])
    pts.append((t_end_ns, level))
    return pts


def clk_pwl(ncycles, t_end_ns, t0=T0_NS):
    pts = [(0.0, 0)]
    for k in range(ncycles):
        t = rise_ns(k, t0)
        pts += [(t - EDGE_NS / 2, 0), (t + EDGE_NS / 2, 1),
                (t + HIGH_NS - EDGE_NS / 2, 1), (t + HIGH_NS + EDGE_NS / 2, 0)]
    pts.append((t_end_ns, 0))
    return pts


def fmt_pwl(pts, high="{vdd}"):
    out = []
    for t, v in pts:
        out.append(f"{t:.3f}n {high if v else 0}")
    lines, cur = [], ""
    for item in out:
        if len(cur) + len(item) > 88:
            lines.append(cur)
            cur = ""
        cur += (" " if cur else "") + item
    lines.append(cur)
    return "\n+ ".join(lines)


def level_at(pts, t):
    """The PWL level at time t (linear between points)."""
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v1 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[-1][1]


def check_window(cycles, pin, pts, t0=T0_NS):
    """True when the pin holds each cycle's valid value over [rise - SETUP, rise + HOLD]
    and the complement of it just outside (used by the tests)."""
    for k, c in enumerate(cycles):
        val = pin_values(c)[pin]
        t = rise_ns(k, t0)
        for tt in (t - SETUP_NS, t, t + HOLD_NS):
            if abs(level_at(pts, tt) - val) > 1e-9:
                return False
        for tt in (t - SETUP_NS - EDGE_NS - 0.01, t + HOLD_NS + EDGE_NS + 0.01):
            if abs(level_at(pts, tt) - (1 - val)) > 1e-9:
                return False
    return True


def macro_rw_cycles():
    """Sixteen writes, sixteen reads, then read, write, idle, read (DOUT must hold
    through the write and the idle cycle). Reads drive DIN with the complement of the
    stored word and the idle cycle asks for a write (WEN = 0) with CEN high, so a write
    that leaks through shows up as a bit error."""
    cyc = [Cycle("w", a, word(a)) for a in range(WORDS)]
    cyc += [Cycle("r", a, ~word(a) & 0xFFFF) for a in range(WORDS)]
    new9 = ~word(9) & 0xFFFF
    cyc += [Cycle("r", 3, ~word(3) & 0xFFFF),
            Cycle("w", 9, new9),
            Cycle("i", 9, 0x0000 if new9 & 1 else 0xFFFF),
            Cycle("r", 9, ~new9 & 0xFFFF)]
    return cyc


def expected_reads(cycles):
    """The word each read must return, in order, from the writes before it."""
    mem, out = {}, []
    for c in cycles:
        if c.op == "w":
            mem[c.addr] = c.data
        elif c.op == "r":
            out.append(mem[c.addr])
    return out


# ---------------------------------------------------------------------------------
# deck text

def core_instance(supply_nets):
    pins = ["clk", "cen", "wen", "a3", "a2", "a1", "a0"]
    pins += [f"din{b}" for b in reversed(range(BITS))]
    pins += [f"dout{b}" for b in reversed(range(BITS))]
    pins += ["test_en", "tcen", "twen", "ta3", "ta2", "ta1", "ta0"]
    pins += [f"td{b}" for b in reversed(range(BITS))]
    pins += list(supply_nets) + ["0"]
    lines, cur = [], "xcore"
    for p in pins + ["jerram_core"]:
        if len(cur) + len(p) > 88:
            lines.append(cur)
            cur = "+"
        cur += " " + p
    lines.append(cur)
    return "\n".join(lines)


def ramped(pts, ramp_ns):
    """A pin that starts high follows the supply ramp up from 0."""
    if ramp_ns and pts[0][1] == 1:
        return [(0.0, 0), (ramp_ns, 1)] + pts[1:]
    return pts


def stimulus(cycles, t_end_ns, vhigh="{vdd}", t0=T0_NS, ramp_ns=0.0):
    s = ["* ---- inputs: CLK through 200 ohm, every other pin through 1 kohm, 100 ps edges ----"]
    s.append(f"vclk clk_s 0 pwl({fmt_pwl(clk_pwl(len(cycles), t_end_ns, t0), vhigh)})")
    s.append(f"rclk clk_s clk {R_CLK_OHM}")
    pins = ["CEN", "WEN"] + [f"A{b}" for b in range(4)] + [f"DIN{b}" for b in range(BITS)]
    for p in pins:
        n = p.lower()
        pts = ramped(pin_pwl(cycles, p, t_end_ns, t0), ramp_ns)
        s.append(f"v{n} {n}_s 0 pwl({fmt_pwl(pts, vhigh)})")
        s.append(f"r{n} {n}_s {n} {R_IN_OHM}")
    s.append("* test port idle: TEST_EN = 0 and the port held low, each through 1 kohm")
    for p in ["test_en", "tcen", "twen", "ta3", "ta2", "ta1", "ta0"] + [f"td{b}" for b in range(BITS)]:
        s.append(f"r{p} {p} 0 {R_IN_OHM}")
    s.append("* ---- DOUT loads ----")
    for b in range(BITS):
        s.append(f"cdout{b} dout{b} 0 {C_DOUT_F}")
    return "\n".join(s)


CORE_INCLUDE = ".include $ROOT/cells/jerram_core.sp"


def core_on_supply(disturb, csparam=True):
    """The core on its supply: the corner's VDD through 2 ohm (and the disturbance),
    one node feeding the four supply pins each through its own 0 V source."""
    lines = [".csparam vdd_c = {vdd}"] if csparam else []
    lines += [CORE_INCLUDE, "", supply_lines(disturb)]
    for blk in ("ctrl", "row", "array", "col"):
        pad = " " * (5 - len(blk))
        lines.append(f"vpin_{blk}{pad} vdd vdd_{blk}{pad} 0")
    lines.append(core_instance(["vdd_ctrl", "vdd_row", "vdd_array", "vdd_col"]))
    return "\n".join(lines)


def block_means(t_from, t_to):
    """meas lines: the mean current of the supply and of each block's pin over a window."""
    out = []
    for name, src in (("isup", "vsup"), ("ictrl", "vpin_ctrl"), ("irow", "vpin_row"),
                      ("iarray", "vpin_array"), ("icol", "vpin_col")):
        out.append(f"meas tran {name} avg i({src}) from={t_from:.1f}n to={t_to:.1f}n")
    return "\n".join(out)


def bits_of(w):
    return [(w >> b) & 1 for b in range(BITS)]


def strobe_control(cycles, tmeas_from_ns):
    """The .control lines that strobe every read bit twice and count DOUT transitions.
    A strobe takes the last time point before the strobe time (the step is at most
    50 ps), so nothing is printed per strobe."""
    reads = [k for k, c in enumerate(cycles) if c.op == "r"]
    exp = expected_reads(cycles)
    t_reads = " ".join(f"{rise_ns(k):.3f}n" for k in reads)
    s = []
    s.append(f"compose tr values {t_reads}")
    s.append(f"let nreads = {len(reads)}")
    s.append("let bit_errors = 0")
    s.append("let bits_checked = 0")
    s.append("let extra = 0")
    s.append("let rw = vector(nreads) * 0")
    s.append(f"let i0 = floor(mean(time lt {tmeas_from_ns}n) * length(time))")
    s.append("let npts = length(time)")
    s.append("let nm1 = npts - 1")
    s.append("let nm2 = npts - 2")
    for b in range(BITS):
        ex = " ".join(str(bits_of(w)[b]) for w in exp)
        s.append(f"* -- DOUT{b}: expected read values, strobes, transitions --")
        s.append(f"compose ex values {ex}")
        s.append(f"let w = v(dout{b})")
        s.append("let k = 0")
        s.append("while k < nreads")
        for j, dt in enumerate(STROBES_NS):
            s.append(f"  let ts = tr[k] + {dt}n")
            s.append("  let its = floor(mean(time lt ts) * length(time)) - 1")
            s.append("  let sv = w[$&its]")
            s.append("  let bit_errors = bit_errors + ex[k] * (sv lt vhi) + (1 - ex[k]) * (sv gt vlo)")
            s.append("  let bits_checked = bits_checked + 1")
            if j == 0:
                s.append(f"  let rw[k] = rw[k] + (sv gt vmid) * {1 << b}")
        s.append("  let k = k + 1")
        s.append("end")
        # transitions of DOUT from tmeas_from on, against the changes the reads ask for
        s.append("let bw = w gt vmid")
        s.append("let dw = abs(bw[1,$&nm1] - bw[0,$&nm2])")
        # mean times length is a float: round it to the count (it once left 1.8e-15)
        s.append("let ncross = floor(mean(dw[$&i0,$&nm2]) * length(dw[$&i0,$&nm2]) + 0.5)")
        s.append("let prev = bw[$&i0]")
        s.append("let nexp = 0")
        s.append("let k = 0")
        s.append("while k < nreads")
        s.append("  let nexp = nexp + abs(ex[k] - prev)")
        s.append("  let prev = ex[k]")
        s.append("  let k = k + 1")
        s.append("end")
        s.append("if ncross > nexp")
        s.append("  let extra = extra + ncross - nexp")
        s.append("end")
    s.append("* each read's word at the 6.0 ns strobe (decimal), for the demo's table (make demo)")
    ri = 0
    for k, c in enumerate(cycles):
        if c.op == "r":
            s.append(f"let wk = rw[{ri}]")
            s.append(f'echo "read at {rise_ns(k):.0f} ns: address {c.addr}, expected {exp[ri]}, read $&wk"')
            ri += 1
    s.append("let dout_extra_transitions = extra")
    s.append('echo "bit_errors = $&bit_errors"')
    s.append('echo "bits_checked = $&bits_checked"')
    s.append('echo "dout_extra_transitions = $&dout_extra_transitions"')
    return "\n".join(s)


def supply_lines(disturb):
    s = ["* ---- supply: the corner's VDD through 2 ohm"
         + (", plus a {vdist} p-p square at 130 MHz (200 ps edges, phase {tdist})" if disturb else "")
         + "; one node feeds the four supply pins ----"]
    if disturb:
        half_ns = 0.5e9 / F_DIST_HZ
        per_ns = 1e9 / F_DIST_HZ
        s.append("vsup vdd_dc 0 dc {vdd}")
        s.append(f"vdist vdd_s vdd_dc pulse({{-vdist/2}} {{vdist/2}} {{tdist}} 200p 200p "
                 f"{half_ns - 0.2:.4f}n {per_ns:.4f}n)")
    else:
        s.append("vsup vdd_s 0 dc {vdd}")
    s.append(f"rsup vdd_s vdd {R_SUP_OHM}")
    return "\n".join(s)


def macro_rw_deck():
    cyc = macro_rw_cycles()
    t_end = rise_ns(len(cyc))
    nreads = sum(c.op == "r" for c in cyc)
    return f"""\
* macro_rw: jerram_core writes and reads at 50 MHz on a disturbed supply, every bit strobed twice
*   GENERATED by jerram/benchgen.py (python3 -m jerram.benchgen); edit that, not this.
*   Pattern: 16 writes of address-unique words (word(a) = 0x9E37 * (a + 1) mod 2^16), 16
*   reads, then read 3, write 9 (new word), idle (CEN = 1 with WEN = 0), read 9: DOUT must
*   hold through the write and the idle cycle. CLK: 20 ns period, 8 ns high (the shortest
*   high phase allowed). Every input holds its valid value only from {SETUP_NS} ns before to
*   {HOLD_NS} ns after each CLK rise and its complement at all other times (setup and hold).
*   Supply: the corner's VDD through 2 ohm with a {{vdist}} V p-p square at 130 MHz.
*   Prints bit_errors (strobes at 6.0 and 19.5 ns after each read's CLK rise: a 1 must be
*   above 0.7 VDD, a 0 below 0.3 VDD), bits_checked ({nreads} reads x 16 bits x 2) and
*   dout_extra_transitions (crossings of VDD/2 on DOUT from just before the first CLK rise,
*   beyond the changes the read data asks for; a missed change is a bit error).
.param vdist = {VDIST_PP}
.param tdist = 0
.csparam vdd_c = {{vdd}}
{core_on_supply(True, csparam=False)}
{stimulus(cyc, t_end)}

.save v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8)
.save v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.control
set num_threads=1
let vhi = 0.7 * vdd_c
let vlo = 0.3 * vdd_c
let vmid = 0.5 * vdd_c
* step limit 50 ps (the truncation-error control takes finer steps on every edge); a
* 100 ps limit stopped once on "timestep too small" (notes/sim-gear-timestep.md)
tran 10p {t_end:.1f}n 0 50p
{strobe_control(cyc, T0_NS - 1.0)}
.endc
.end
"""


def read_access_cycles():
    """Far row (15, the row farthest from the column periphery) on every column, the
    far column (15) being the farthest from the row drivers: each bit is read once
    after the opposite value (row 0 read just before holds the complement), for the
    pattern and then for its complement, so every bit shows 1-after-0 and 0-after-1."""
    pat = 0x5A5A
    npat = ~pat & 0xFFFF
    return [Cycle("w", 15, pat), Cycle("w", 0, npat), Cycle("r", 0, pat), Cycle("r", 15, npat),
            Cycle("w", 15, npat), Cycle("w", 0, pat), Cycle("r", 0, npat), Cycle("r", 15, pat)]


def read_access_deck():
    cyc = read_access_cycles()
    t_end = rise_ns(len(cyc))
    exp = expected_reads(cyc)
    meas = []
    n = 0
    for k in (3, 7):
        reads = [i for i, c in enumerate(cyc) if c.op == "r"]
        prev = exp[reads.index(k) - 1]
        cur = exp[reads.index(k)]
        t = rise_ns(k)
        meas.append(f"* read of row 15 at {t:.0f} ns: CLK pin VDD/2 to each DOUT bit VDD/2")
        meas.append(f"meas tran tclk{k} when v(clk)=$&vmid rise=1 from={t - 1:.1f}n")
        for b in range(BITS):
            edge = "rise" if (cur >> b) & 1 else "fall"
            assert ((cur >> b) & 1) != ((prev >> b) & 1)
            meas.append(f"meas tran td{k}_{b} when v(dout{b})=$&vmid {edge}=1 from={t:.1f}n to={t + 12:.1f}n")
            meas.append(f"let tacc[{n}] = td{k}_{b} - tclk{k}")
            n += 1
    meas.insert(0, f"let tacc = vector({n}) * 0")
    return f"""\
* read_access: CLK rise to valid DOUT, far row and every column, slow corner
*   GENERATED by jerram/benchgen.py (python3 -m jerram.benchgen); edit that, not this.
*   jerram_core on a clean supply (the corner's VDD through 2 ohm), CLK 50 MHz with an
*   8 ns high phase, inputs valid only from {SETUP_NS} ns before to {HOLD_NS} ns after each
*   rise. Row 15 is the farthest from the column periphery, column 15 from the row
*   drivers. Row 0 is read just before each measured read of row 15 and holds the
*   complement, so every DOUT bit changes: 1-after-0 and 0-after-1 for each bit over
*   the two measured reads. t_access_ns is the worst bit: CLK at the pin crossing VDD/2
*   to DOUT crossing VDD/2 into 20 fF. Every one of the 32 edges must be found.
*   The array is the schematic with estimated wire loads until it is drawn.
{core_on_supply(False)}
{stimulus(cyc, t_end)}

.save v(clk) v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8)
.save v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.control
set num_threads=1
tran 10p {t_end:.1f}n 0 50p
let vmid = 0.5 * vdd_c
* every edge must be found: a failed measure leaves its vector undefined and stops the run
{chr(10).join(meas)}
let t_access_ns = vecmax(tacc) * 1e9
echo "t_access_ns = $&t_access_ns"
.endc
.end
"""


def power_cycles():
    """Four warm-up cycles, then 20 alternating writes and reads (write a, read a)."""
    cyc = [Cycle("w", 12, word(12)), Cycle("r", 12, ~word(12) & 0xFFFF),
           Cycle("w", 13, word(13)), Cycle("r", 13, ~word(13) & 0xFFFF)]
    for a in range(10):
        cyc += [Cycle("w", a, word(a)), Cycle("r", a, ~word(a) & 0xFFFF)]
    return cyc


def power_deck():
    cyc = power_cycles()
    t_end = rise_ns(len(cyc))
    t_from = rise_ns(4) - 1.0
    t_to = t_from + 20 * PERIOD_NS
    return f"""\
* power: average supply power of jerram_core, alternating writes and reads at 50 MHz, clean supply
*   GENERATED by jerram/benchgen.py (python3 -m jerram.benchgen); edit that, not this.
*   Four warm-up cycles, then 20 cycles of write a / read a (address-unique words, each
*   read word different from the one before). The corner's VDD through 2 ohm, no
*   disturbance; CLK 20 ns period, 8 ns high; inputs valid only from {SETUP_NS} ns before to
*   {HOLD_NS} ns after each rise. avg_uw is VDD times the mean supply current over the 20
*   cycles ({t_from:.0f} to {t_to:.0f} ns), the pins' source power not included; the
*   self-test controller is not part of this figure.
{core_on_supply(False)}
{stimulus(cyc, t_end)}

.save i(vsup) i(vpin_ctrl) i(vpin_row) i(vpin_array) i(vpin_col) v(dout0)
.control
set num_threads=1
* step limit 100 ps; the truncation-error control takes finer steps on every edge
tran 10p {t_end:.1f}n 0 100p
* mean supply current over the 20 measured cycles (the source's current is negative when it delivers)
{block_means(t_from, t_to)}
let avg_uw = -isup * vdd_c * 1e6
let cycle_pj = avg_uw * {PERIOD_NS} * 1e-3
let ctrl_uw = ictrl * vdd_c * 1e6
let row_uw = irow * vdd_c * 1e6
let array_uw = iarray * vdd_c * 1e6
let col_uw = icol * vdd_c * 1e6
echo "avg_uw = $&avg_uw"
echo "cycle_pj = $&cycle_pj"
echo "ctrl_uw = $&ctrl_uw"
echo "row_uw = $&row_uw"
echo "array_uw = $&array_uw"
echo "col_uw = $&col_uw"
.endc
.end
"""


def standby_deck():
    cyc = [Cycle("w", a, word(a)) for a in range(WORDS)]
    t_last = rise_ns(len(cyc))           # CLK stays low from here, CEN high
    t_end = t_last + 300.0
    t_from = t_end - 100.0
    # after the writes: one more cycle slot with CEN = 1 and CLK kept low
    idle = Cycle("i", 0, 0)
    return f"""\
* standby: jerram_core leakage with CLK stopped low and CEN high, after a write pattern
*   GENERATED by jerram/benchgen.py (python3 -m jerram.benchgen); edit that, not this.
*   Sixteen writes of address-unique words set every cell, then CLK stays low and CEN
*   high for 300 ns; idd_ua is the mean supply current over the last 100 ns (a
*   transient after settling, never an operating point). Each block's supply pin is fed
*   through its own 0 V source: idd_ctrl_ua (test mux and control), idd_row_ua (decoder
*   and wordline drivers), idd_array_ua (the 272 cells), idd_col_ua (16 columns and the
*   replica periphery). The self-test controller is not built yet and not in idd_ua.
{core_on_supply(False)}
{stimulus(cyc + [idle], t_end)}

.save i(vsup) i(vpin_ctrl) i(vpin_row) i(vpin_array) i(vpin_col)
.control
set num_threads=1
* step limit 200 ps: the writes only set the cells; the figure is a settled average
tran 10p {t_end:.1f}n 0 200p
* mean currents over the last 100 ns of the stop
{block_means(t_from, t_end)}
let idd_ua = -isup * 1e6
let idd_ctrl_ua = ictrl * 1e6
let idd_row_ua = irow * 1e6
let idd_array_ua = iarray * 1e6
let idd_col_ua = icol * 1e6
echo "idd_ua = $&idd_ua"
echo "idd_ctrl_ua = $&idd_ctrl_ua"
echo "idd_row_ua = $&idd_row_ua"
echo "idd_array_ua = $&idd_array_ua"
echo "idd_col_ua = $&idd_col_ua"
.endc
.end
"""


RAMP_NS = 1000.0


def startup_deck():
    t_settle = RAMP_NS + 100.0
    # the two cycles start after the ramp and the settle; before them every input holds
    # the complement of its write-cycle value (CEN high), high levels following VDD
    t0 = t_settle + T0_NS
    cyc = [Cycle("w", 5, word(5)), Cycle("r", 5, ~word(5) & 0xFFFF)]
    t_w = rise_ns(0, t0)
    t_r = rise_ns(1, t0)
    t_end = rise_ns(2, t0)
    # the stimulus runs from the ramped supply: each high level follows VDD during the ramp
    wl = [f"wwl{r}" for r in range(WORDS)] + [f"rwl{r}" for r in range(WORDS)]
    bl = [f"rbl{c}" for c in range(BITS)] + [f"wbl{c}" for c in range(BITS)] + [f"wblb{c}" for c in range(BITS)]
    ctl = ["let faults = 0", f"let iramp = floor(mean(time lt {t_settle:.1f}n) * length(time)) - 1",
           f"let iw = floor(mean(time lt {t_w - 1.0:.1f}n) * length(time)) - 1"]
    ctl.append("* wordlines that rose above 0.3 V (about an NMOS threshold) during the ramp and the settle")
    for n in wl:
        ctl.append(f"let m = vecmax(v(xcore.{n})[0,$&iramp])")
        ctl.append("let faults = faults + (m gt 0.3)")
    ctl.append("* bitlines below 90% VDD 1 ns before the first CLK rise")
    for n in bl:
        ctl.append(f"let m = v(xcore.{n})[$&iw]")
        ctl.append("let faults = faults + (m lt 0.9 * vdd_c)")
    ctl.append(f"* the read's DOUT, strobed 6 ns after its CLK rise")
    ctl.append(f"let ir = floor(mean(time lt {t_r + 6.0:.1f}n) * length(time)) - 1")
    for b in range(BITS):
        e = (word(5) >> b) & 1
        ctl.append(f"let m = v(dout{b})[$&ir]")
        ctl.append(f"let faults = faults + " + ("(m lt 0.7 * vdd_c)" if e else "(m gt 0.3 * vdd_c)"))
    ctl.append('echo "faults = $&faults"')
    saves = " ".join(f"v(xcore.{n})" for n in wl + bl)
    return f"""\
* startup: jerram_core powering up with CLK low and CEN high, then one write and one read
*   GENERATED by jerram/benchgen.py (python3 -m jerram.benchgen); edit that, not this.
*   VDD ramps from 0 to the corner's value in {RAMP_NS:.0f} ns through 2 ohm; CLK stays low; every
*   input holds the complement of its write-cycle value (CEN high), following VDD up. After a 100 ns settle, one write of
*   word(5) to address 5 and one read of it (20 ns period, 8 ns high, inputs valid only
*   from {SETUP_NS} ns before to {HOLD_NS} ns after each rise). faults counts: each of the 32
*   wordlines (near ends) that rose above 0.3 V during the ramp and settle; each of the 48
*   bitlines below 90% VDD 1 ns before the write's CLK rise; each DOUT bit of the read
*   that is wrong 6 ns after its CLK rise.
.csparam vdd_c = {{vdd}}
.param vramp = {{vdd}}
{CORE_INCLUDE}

* ---- supply: 0 to VDD in {RAMP_NS:.0f} ns through 2 ohm ----
vsup vdd_s 0 pwl(0 0 {RAMP_NS:.0f}n {{vdd}})
rsup vdd_s vdd {R_SUP_OHM}
{core_instance(["vdd", "vdd", "vdd", "vdd"])}
{stimulus(cyc, t_end, "{vdd}", t0, RAMP_NS)}

.save {saves}
.save v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8)
.save v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.control
set num_threads=1
* step limit 100 ps throughout: with 1 ns on the ramp the solver stopped at ss -40 C
* ("timestep too small" at 694 ns, notes/sim-gear-timestep.md)
tran 100p {t_end:.1f}n 0 100p
{chr(10).join(ctl)}
.endc
.end
"""


DECKS = {
    "macro_rw": macro_rw_deck,
    "read_access": read_access_deck,
    "power": power_deck,
    "standby": standby_deck,
    "startup": startup_deck,
}


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path(".")
    for name, fn in DECKS.items():
        (root / "benches" / f"{name}.sp").write_text(fn())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
