"""Writes the stimulus files of the macro benches (tests/cases/NAME_stimulus.inc).

macro_rw, read_access, power, standby and startup all run the whole core from its
pins; their stimulus is a list of cycles turned into piecewise-linear sources, which
no one writes by hand. This module holds that pattern logic and writes, for each
bench, the pins' sources and the pattern's timing and expected words as .csparam
lines; the decks in benches/ are written by hand and include these files. For the
standby and test_mode benches, which run jerram_macro, it also writes
tests/cases/standby_state.inc, the stored words set with .ic on every cell's Q and QB,
and the bank_rw bench's tests/cases/bank_rw_state.inc. The address_race slice takes its
pins from the same logic, each address held from one operation to the next so that one
bit changes at each setup edge, and its cells from tests/cases/address_race_cells.inc.

Pin timing follows the architecture's timing budget: CLK rises every 20 ns (50 MHz)
and stays high 8 ns, the shortest high phase allowed; each input holds its valid value
only from SETUP_NS before to HOLD_NS after a CLK rise and its complement at every other
time, so a latch that opens late or closes early sees the wrong value.

Run: python3 -m jerram.benchgen [--names schematic]  (from the project root; `make
benches` does it, with the extracted array's node names, since every macro bench
simulates the drawn array).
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
RAMP_NS = 1000.0       # startup supply ramp
SETTLE_NS = 20.0       # startup settle before the first cycle
STANDBY_NS = 300.0     # standby: CLK stopped low after the idle cycles
POWER_PAIRS = 4        # power: measured write-read pairs after the warm-up cycles

TEST_PINS = ["test_en", "tcen", "twen", "ta3", "ta2", "ta1", "ta0"] + [f"td{b}" for b in range(BITS)]


def word(addr):
    """The address-unique data word of macro_rw: a multiplicative hash (0x9E37 is odd,
    so the map is one-to-one on 16 bits) that gives each column both values."""
    return (0x9E37 * (addr + 1)) & 0xFFFF


@dataclass
class Cycle:
    op: str            # "w" write, "r" read, "i" idle (CEN high)
    addr: int
    data: int          # DIN during the cycle (writes: the word written)
    after: int = None  # the address the pins hold ahead of the cycle, if not A's complement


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


def pin_pwl(cycles, pin, t_end_ns, t0=T0_NS, rest=None, following=None):
    """PWL points (ns, level 0/1) for one input pin: the valid value from SETUP before
    to HOLD after each rise; right after the hold, the complement of that value; from
    the middle of the low phase, the complement of the next cycle's value. So each
    latch closing sees the opposite level just before its setup time and just after
    its hold time. With rest (a Cycle), the pin takes that cycle's valid value from the
    middle of the last low phase to the end, with CLK stopped low; with following (a
    Cycle), the complement of that cycle's value, as if the pattern went on."""
    vals = [pin_values(c)[pin] for c in cycles]

    def ahead(k):
        """The level ahead of cycle k's window: the complement of its value, or for an
        address pin of a cycle with after set, that address's bit."""
        if cycles[k].after is not None and pin.startswith("A"):
            return (cycles[k].after >> int(pin[1:])) & 1
        return 1 - vals[k]

    level = ahead(0)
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
        if k + 1 < len(vals) and cycles[k + 1].after is not None and pin.startswith("A"):
            move(t + HOLD_NS, ahead(k + 1))
            continue
        move(t + HOLD_NS, 1 - val)
        if k + 1 < len(vals):
            move(t + HIGH_NS + (PERIOD_NS - HIGH_NS) / 2, ahead(k + 1))
        elif following is not None:
            move(t + HIGH_NS + (PERIOD_NS - HIGH_NS) / 2, 1 - pin_values(following)[pin])
        elif rest is not None:
            move(t + HIGH_NS + (PERIOD_NS - HIGH_NS) / 2, pin_values(rest)[pin])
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


def expected_reads(cycles, stored=None):
    """The word each read must return, in order, from the stored words (a dict address ->
    word) and the writes before it."""
    mem, out = dict(stored or {}), []
    for c in cycles:
        if c.op == "w":
            mem[c.addr] = c.data
        elif c.op == "r":
            out.append(mem[c.addr])
    return out


# ---------------------------------------------------------------------------------
# stimulus files

GENERATED = "GENERATED by jerram/benchgen.py (make benches); edit that, not this."


def ramped(pts, ramp_ns):
    """A pin that starts high follows the supply ramp up from 0."""
    if ramp_ns and pts[0][1] == 1:
        return [(0.0, 0), (ramp_ns, 1)] + pts[1:]
    return pts


def pin_sources(cycles, t_end_ns, t0=T0_NS, ramp_ns=0.0, rest=None, controller=False,
                following=None):
    """CLK and every input pin: a PWL source and its series resistor, {r_clk} or {r_in}
    from the deck; the test port held low through {r_in}, or with the self-test
    controller in the deck (controller), only TEST_EN, since the controller drives the rest."""
    s = ["* CLK and the inputs, 100 ps edges"]
    s.append(f"vclk clk_s 0 pwl({fmt_pwl(clk_pwl(len(cycles), t_end_ns, t0))})")
    s.append("rclk clk_s clk {r_clk}")
    for p in ["CEN", "WEN"] + [f"A{b}" for b in range(4)] + [f"DIN{b}" for b in range(BITS)]:
        n = p.lower()
        pts = ramped(pin_pwl(cycles, p, t_end_ns, t0, rest, following), ramp_ns)
        s.append(f"v{n} {n}_s 0 pwl({fmt_pwl(pts)})")
        s.append(f"r{n} {n}_s {n} {{r_in}}")
    if controller:
        s += ["", "* TEST_EN low; the self-test controller drives the rest of the test port",
              "rtest_en test_en 0 {r_in}"]
    else:
        s += ["", "* test port idle"]
        s += [f"r{p} {p} 0 {{r_in}}" for p in TEST_PINS]
    return s


def read_params(cycles, t0=T0_NS, stored=None):
    """The reads' CLK rises, addresses and expected words, in read order."""
    exp = expected_reads(cycles, stored)
    reads = [k for k, c in enumerate(cycles) if c.op == "r"]
    s = [f".csparam reads = {len(reads)}"]
    for i, k in enumerate(reads):
        s.append(f".csparam read_at_{i} = {rise_ns(k, t0):.1f}n")
        s.append(f".csparam read_address_{i} = {cycles[k].addr}")
        s.append(f".csparam read_word_{i} = {exp[i]}")
    return s


def stimulus_file(name, summary, cycles, t_end_ns, t0=T0_NS, ramp_ns=0.0, rest=None,
                  controller=False, following=None, stored=None):
    s = [f"* {name} stimulus: {GENERATED}", f"* {summary}", ""]
    s += pin_sources(cycles, t_end_ns, t0, ramp_ns, rest, controller, following)
    s += ["", "* pattern timing and expected reads",
          f".csparam stimulus_end = {t_end_ns:.1f}n",
          f".csparam first_rise = {t0:.1f}n"]
    s += read_params(cycles, t0, stored)
    return "\n".join(s) + "\n"


def macro_rw_stimulus():
    cyc = macro_rw_cycles()
    return stimulus_file("macro_rw", "16 writes, 16 reads, then read 3, write 9, idle, read 9",
                         cyc, rise_ns(len(cyc)))


def read_access_cycles():
    """Far row (15, the row farthest from the column periphery) on every column, the
    far column (15) being the farthest from the row drivers: each bit is read once
    after the opposite value (row 0 read just before holds the complement), for the
    pattern and then for its complement, so every bit shows 1-after-0 and 0-after-1."""
    pat = 0x5A5A
    npat = ~pat & 0xFFFF
    return [Cycle("w", 15, pat), Cycle("w", 0, npat), Cycle("r", 0, pat), Cycle("r", 15, npat),
            Cycle("w", 15, npat), Cycle("w", 0, pat), Cycle("r", 0, npat), Cycle("r", 15, pat)]


def read_access_stimulus():
    cyc = read_access_cycles()
    return stimulus_file("read_access", "rows 15 and 0 written with complementary words, read 0, read 15, twice",
                         cyc, rise_ns(len(cyc)))


def power_cycles():
    """Four warm-up cycles, then POWER_PAIRS alternating writes and reads (write a, read a)."""
    cyc = [Cycle("w", 12, word(12)), Cycle("r", 12, ~word(12) & 0xFFFF),
           Cycle("w", 13, word(13)), Cycle("r", 13, ~word(13) & 0xFFFF)]
    for a in range(POWER_PAIRS):
        cyc += [Cycle("w", a, word(a)), Cycle("r", a, ~word(a) & 0xFFFF)]
    return cyc


def power_stimulus():
    """After the last read the pins move on towards the next write, as in every other
    cycle, so the last measured cycle pays for the same input edges as the others."""
    cyc = power_cycles()
    following = Cycle("w", POWER_PAIRS, word(POWER_PAIRS))
    return stimulus_file("power", f"four warm-up cycles, then write a, read a for a = 0 to {POWER_PAIRS - 1}; "
                         f"the pins then move on towards write {POWER_PAIRS}", cyc, rise_ns(len(cyc)),
                         following=following)


def standby_cycles():
    """Two idle cycles (CEN high, WEN low) that settle the control after the stored
    state is set; after them every pin rests at the idle cycle's levels."""
    return [Cycle("i", 0, 0), Cycle("i", 0, 0)]


def standby_stimulus():
    cyc = standby_cycles()
    t_end = rise_ns(len(cyc)) + STANDBY_NS
    return stimulus_file("standby", f"two idle cycles, then CLK low and CEN high for {STANDBY_NS:.0f} ns",
                         cyc, t_end, rest=cyc[-1], controller=True)


def startup_cycles():
    return [Cycle("w", 5, word(5)), Cycle("r", 5, ~word(5) & 0xFFFF)]


def startup_stimulus():
    """The two cycles start after the ramp and the settle; before them every input
    holds the complement of its write-cycle value (CEN high), high levels following
    VDD up the ramp."""
    cyc = startup_cycles()
    t0 = RAMP_NS + SETTLE_NS + T0_NS
    return stimulus_file("startup", f"inputs follow the {RAMP_NS:.0f} ns supply ramp; write 5, read 5 after the settle",
                         cyc, rise_ns(len(cyc), t0), t0, RAMP_NS)


RACE_WORD = 0x5A3C     # address_race: rows 12 and 9 hold this word, rows 13 and 8 its complement
RACE_T0_NS = 3.0       # address_race starts from its stored state: a short settle


def race_stored():
    """Each pair of rows that a race cycle passes between holds complementary words, so
    an old row's wordline that rises with the new one shows in every column."""
    inverse = RACE_WORD ^ 0xFFFF
    stored = {a: word(a) for a in range(WORDS)}
    stored.update({12: RACE_WORD, 13: inverse, 9: RACE_WORD, 8: inverse})
    return stored


def race_cycles():
    """Four operations, each after a one-bit address change at the setup edge: the
    address pins hold the previous operation's address until SETUP_NS before the rise.
    13 to 12 and 9 to 8 lower A0 into a predecoder input, 12 to 13 raises it through the
    address inverter, and 13 to 9 lowers A2 into the other predecoder. Each write stores
    the word its row already holds, the complement of the old row's, so an old write
    wordline that rises flips cells there."""
    w, inverse = RACE_WORD, RACE_WORD ^ 0xFFFF
    return [Cycle("r", 12, inverse, after=13), Cycle("r", 13, w, after=12),
            Cycle("w", 9, w, after=13), Cycle("w", 8, inverse, after=9)]


def race_end_ns():
    """The last write's CLK rise, its high phase and 4 ns of precharge."""
    return rise_ns(len(race_cycles()) - 1, RACE_T0_NS) + HIGH_NS + 4.0


def race_final():
    """The stored words after the race cycles: every cell as the state started."""
    mem = race_stored()
    for c in race_cycles():
        if c.op == "w":
            mem[c.addr] = c.data
    return mem


def address_race_stimulus():
    return stimulus_file("address_race", "read 12 after 13, read 13 after 12, write 9 after 13, "
                         "write 8 after 9: one address bit changes at each setup edge",
                         race_cycles(), race_end_ns(), RACE_T0_NS, stored=race_stored())


NAMES = "drawn"        # node names of the array the macro benches simulate


ARRAY_PATH = "xmacro.xcore.xarray"   # the array inside jerram_macro, as standby and test_mode place it


def storage_node(row, col, side, names=NAMES):
    """A cell's storage node as the standby and test_mode decks probe it: the schematic's
    hierarchy, or the flat extracted array's x1_n style names."""
    sep = "." if names == "schematic" else "_"
    return f"{ARRAY_PATH}.xc_r{row}_c{col}{sep}{side}"


def standby_state(names=NAMES):
    """The stored pattern of the standby bench: row a holds word(a), cell (a, c) holding
    bit c as Q (a write of DIN bit c = 0 pulls WBL and so Q low)."""
    s = [f"* standby stored state: {GENERATED}",
         f"* {names} node names; `python3 -m jerram.benchgen --names "
         + ("drawn" if names == "schematic" else "schematic") + "` writes the "
         + ("extracted array's (xc_r0_c0_q)" if names == "schematic" else "schematic's (xc_r0_c0.q)"),
         f".csparam drawn_names = {0 if names == 'schematic' else 1}"]
    for r in range(WORDS):
        s.append(f".csparam stored_word_{r} = {word(r)}")
    s += ["", "* Q and QB of every data cell"]
    for r in range(WORDS):
        for c in range(BITS):
            q = (word(r) >> c) & 1
            qv, qbv = ("{vdd}", "0") if q else ("0", "{vdd}")
            s.append(f".ic v({storage_node(r, c, 'q', names)})={qv} v({storage_node(r, c, 'qb', names)})={qbv}")
    s += ["", "* Q of every data cell, for the state check"]
    for r in range(WORDS):
        nodes = [f"v({storage_node(r, c, 'q', names)})" for c in range(BITS)]
        for i in range(0, BITS, 4):
            s.append(".save " + " ".join(nodes[i:i + 4]))
    return "\n".join(s) + "\n"


BANK_WORD = 0xA5C3     # bank_rw: row 15 is written with this word, row 0 with its complement
BANK_PATH = "xbank.xarray"


def bank_state(names=NAMES):
    """Stored state of the bank_rw bench: rows 15 and 0 start opposite to the words the
    bench writes into them, so every bit of both writes flips its cell; the rows between
    hold row 0's word."""
    sep = "." if names == "schematic" else "_"
    inverse = BANK_WORD ^ 0xFFFF
    s = [f"* bank_rw stored state: {GENERATED}", f"* {names} node names",
         f".csparam bank_word = {BANK_WORD}"]
    for r in range(WORDS):
        stored = inverse if r == 15 else BANK_WORD if r == 0 else inverse
        for c in range(BITS):
            q = (stored >> c) & 1
            qv, qbv = ("{vdd}", "0") if q else ("0", "{vdd}")
            cell = f"{BANK_PATH}{sep}xc_r{r}_c{c}{sep}"
            s.append(f".ic v({cell}q)={qv} v({cell}qb)={qbv}")
    return "\n".join(s) + "\n"


RACE_COLUMNS = (14, 15)   # address_race: the slice's data columns, the farthest from the row drivers


def race_cells():
    """The address_race slice's cells: columns 14 and 15 of every row, each holding its
    row's stored bit from the start (the stored0 and stored1 subcircuits of the deck set
    it by .ic), on that row's far-end wordlines. Also the final words as .csparam lines,
    and Q of every cell saved for the check at the end."""
    stored, final = race_stored(), race_final()
    s = [f"* address_race slice cells: {GENERATED}"]
    for r in range(WORDS):
        s.append(f".csparam final_word_{r} = {final[r]}")
    s += ["", "* columns 14 and 15, every row"]
    for c in RACE_COLUMNS:
        for r in range(WORDS):
            bit = (stored[r] >> c) & 1
            s.append(f"xc_r{r}_c{c} wwl_f{r} rwl_f{r} wbl{c} wblb{c} rbl{c} vdd 0 stored{bit}")
    s += ["", "* Q of every cell, for the check at the end"]
    for c in RACE_COLUMNS:
        nodes = [f"v(xc_r{r}_c{c}.xcell.q)" for r in range(WORDS)]
        for i in range(0, WORDS, 4):
            s.append(".save " + " ".join(nodes[i:i + 4]))
    return "\n".join(s) + "\n"


STIMULI = {
    "macro_rw": macro_rw_stimulus,
    "read_access": read_access_stimulus,
    "power": power_stimulus,
    "standby": standby_stimulus,
    "startup": startup_stimulus,
    "address_race": address_race_stimulus,
}


def outputs(names=NAMES):
    """Every file this module writes, path relative to the project root -> text."""
    out = {f"tests/cases/{n}_stimulus.inc": fn() for n, fn in STIMULI.items()}
    out["tests/cases/standby_state.inc"] = standby_state(names)
    out["tests/cases/bank_rw_state.inc"] = bank_state(names)
    out["tests/cases/address_race_cells.inc"] = race_cells()
    return out


def main(argv):
    names = NAMES
    if "--names" in argv:
        names = argv[argv.index("--names") + 1]
        if names not in ("schematic", "drawn"):
            print(f"benchgen: --names takes schematic or drawn, not {names}", file=sys.stderr)
            return 2
    for path, text in outputs(names).items():
        target = Path(path)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
