"""Tests of the macro benches' pattern generator (jerram.benchgen) and the files it writes."""

import re
from pathlib import Path

import pytest

from jerram import benchgen as bg

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PINS = ["CEN", "WEN"] + [f"A{b}" for b in range(4)] + [f"DIN{b}" for b in range(16)]
SCALE = {"n": 1.0, "p": 1e-3, "u": 1e3}


# stimulus file reader

def joined_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_stimulus(text):
    """The PWL points (ns, 0/1) of every source and the .csparam values (ns for times)."""
    sources, params = {}, {}
    for line in joined_lines(text):
        m = re.match(r"v(\w+) (\w+)_s 0 pwl\((.*)\)$", line)
        if m:
            items = m.group(3).split()
            assert len(items) % 2 == 0, f"odd PWL list for {m.group(1)}"
            pts = []
            for t, v in zip(items[::2], items[1::2]):
                assert t.endswith("n") and v in ("0", "{vdd}"), f"bad point {t} {v} in {m.group(1)}"
                pts.append((float(t[:-1]), 1 if v == "{vdd}" else 0))
            assert all(b[0] >= a[0] for a, b in zip(pts, pts[1:])), f"time runs back in {m.group(1)}"
            sources[m.group(1)] = pts
            continue
        m = re.match(r"\.csparam (\w+) = ([-\d.]+)([npu]?)$", line)
        if m:
            value = float(m.group(2))
            params[m.group(1)] = value * SCALE[m.group(3)] if m.group(3) else value
    return sources, params


def stimulus(name):
    return parse_stimulus((CASES / f"{name}_stimulus.inc").read_text())


def check_stimulus(name, cycles, t0=bg.T0_NS):
    """The file drives every pin through its window, ends where the pattern ends and
    lists the reads the pattern asks for."""
    sources, params = stimulus(name) if isinstance(name, str) else name
    t_end = bg.rise_ns(len(cycles), t0)
    assert params["stimulus_end"] == pytest.approx(t_end)
    assert params["first_rise"] == pytest.approx(t0)
    assert set(sources) == {"clk"} | {p.lower() for p in PINS}
    for pin in PINS:
        pts = sources[pin.lower()]
        assert pts[-1][0] == pytest.approx(t_end), pin
        assert bg.check_window(cycles, pin, pts, t0), pin
    exp = bg.expected_reads(cycles)
    reads = [k for k, c in enumerate(cycles) if c.op == "r"]
    assert params["reads"] == len(exp)
    for i, k in enumerate(reads):
        assert params[f"read_at_{i}"] == pytest.approx(bg.rise_ns(k, t0))
        assert params[f"read_address_{i}"] == cycles[k].addr
        assert params[f"read_word_{i}"] == exp[i]


def tran_stop_ns(deck):
    m = re.search(r"^tran \S+ ([\d.]+)n", deck, re.M)
    return float(m.group(1))


# pattern

def test_words_are_address_unique_and_use_both_values_in_each_column():
    words = [bg.word(a) for a in range(16)]
    assert len(set(words)) == 16
    for b in range(16):
        col = {(w >> b) & 1 for w in words}
        assert col == {0, 1}


@pytest.mark.parametrize("cycles", [bg.macro_rw_cycles(), bg.read_access_cycles(), bg.power_cycles()])
def test_every_pin_is_valid_only_in_its_window(cycles):
    t_end = bg.rise_ns(len(cycles))
    for p in PINS:
        assert bg.check_window(cycles, p, bg.pin_pwl(cycles, p, t_end)), p


def test_a_pin_held_valid_too_long_is_caught():
    cycles = bg.macro_rw_cycles()
    pts = [(0.0, 0), (1000.0, 0)]          # A0 held at 0 throughout
    assert not bg.check_window(cycles, "A0", pts)


def test_clock_has_the_shortest_high_phase():
    pts = bg.clk_pwl(3, 70.0)
    t = bg.rise_ns(1)
    assert bg.level_at(pts, t + 0.1) == 1
    assert bg.level_at(pts, t + bg.HIGH_NS - 0.1) == 1
    assert bg.level_at(pts, t + bg.HIGH_NS + 0.1) == 0


def test_macro_rw_pattern_reads_hold_through_write_and_idle():
    cycles = bg.macro_rw_cycles()
    ops = "".join(c.op for c in cycles)
    assert ops == "w" * 16 + "r" * 16 + "rwir"
    exp = bg.expected_reads(cycles)
    assert len(exp) == 18
    assert exp[:16] == [bg.word(a) for a in range(16)]
    # the last read returns the word written after the idle cycle's blocked write
    assert exp[-1] == cycles[33].data != bg.word(9)
    assert cycles[34].data != cycles[33].data and bg.pin_values(cycles[34])["WEN"] == 0
    # 18 reads x 16 bits x 2 strobes, the figure the project row holds
    assert len(exp) * 16 * len(bg.STROBES_NS) == 576


def test_read_access_pattern_changes_every_bit_both_ways():
    cycles = bg.read_access_cycles()
    exp = bg.expected_reads(cycles)
    reads = [k for k, c in enumerate(cycles) if c.op == "r"]
    measured = [i for i, k in enumerate(reads) if cycles[k].addr == 15]
    assert len(measured) == 2
    for i in measured:
        assert exp[i] ^ exp[i - 1] == 0xFFFF
    assert exp[measured[0]] ^ exp[measured[1]] == 0xFFFF


def address_at(pts_by_pin, t):
    return sum(int(round(bg.level_at(pts_by_pin[f"A{b}"], t))) << b for b in range(4))


def test_race_pattern_changes_one_address_bit_at_each_setup_edge():
    cycles = bg.race_cycles()
    t_end = bg.race_end_ns()
    pts = {p: bg.pin_pwl(cycles, p, t_end, bg.RACE_T0_NS) for p in PINS}
    previous = None
    for k, c in enumerate(cycles):
        t = bg.rise_ns(k, bg.RACE_T0_NS)
        before = address_at(pts, t - bg.SETUP_NS - bg.EDGE_NS - 0.01)
        assert before == c.after
        if previous is not None:
            assert c.after == previous.addr          # the pins held the last address since its hold
            assert address_at(pts, t - bg.PERIOD_NS + bg.HIGH_NS + 1.0) == previous.addr
        for tt in (t - bg.SETUP_NS, t, t + bg.HOLD_NS):
            assert address_at(pts, tt) == c.addr
        assert bin(before ^ c.addr).count("1") == 1
        previous = c
    for pin in ["CEN", "WEN"] + [f"DIN{b}" for b in range(16)]:
        assert bg.check_window(cycles, pin, pts[pin], bg.RACE_T0_NS), pin


def test_race_pattern_moves_between_complementary_rows_and_rewrites_each_word():
    stored = bg.race_stored()
    cycles = bg.race_cycles()
    assert {c.op for c in cycles} == {"r", "w"}
    for c in cycles:
        assert stored[c.after] ^ stored[c.addr] == 0xFFFF
        if c.op == "w":
            assert c.data == stored[c.addr]
    assert bg.race_final() == stored
    assert bg.expected_reads(cycles, stored) == [stored[c.addr] for c in cycles if c.op == "r"]


def test_race_cells_file_sets_each_cell_to_its_rows_word():
    text = (CASES / "address_race_cells.inc").read_text()
    cells = re.findall(r"^xc_r(\d+)_c(\d+) wwl_f\1 rwl_f\1 wbl\2 wblb\2 rbl\2 vdd 0 stored([01])$",
                       text, re.M)
    assert len(cells) == 16 * len(bg.RACE_COLUMNS)
    for r, c, value in cells:
        assert int(c) in bg.RACE_COLUMNS
        assert int(value) == (bg.race_stored()[int(r)] >> int(c)) & 1
    for r, word in bg.race_final().items():
        assert f".csparam final_word_{r} = {word}" in text
    deck = (ROOT / "benches" / "address_race.sp").read_text()
    assert "v(xc_r{$&r}_c{$&c}.xcell.q)" in deck and "while c < 16" in deck and "let c = 14" in deck


# the files the generator writes

def test_committed_files_match_the_generator():
    for path, text in bg.outputs().items():
        committed = (ROOT / path).read_text()
        assert committed == text, f"{path} is stale: run make benches"
        assert "GENERATED by jerram/benchgen.py" in committed.splitlines()[0]


def test_generator_output_does_not_change_between_runs():
    assert bg.outputs() == bg.outputs()


@pytest.mark.parametrize("name, cycles", [("macro_rw", bg.macro_rw_cycles()),
                                          ("read_access", bg.read_access_cycles()),
                                          ("power", bg.power_cycles())])
def test_stimulus_file_drives_the_pattern(name, cycles):
    check_stimulus(name, cycles)


def test_startup_stimulus_follows_the_ramp_then_runs_its_two_cycles():
    sources, params = stimulus("startup")
    t0 = bg.RAMP_NS + bg.SETTLE_NS + bg.T0_NS
    for pin in PINS:
        pts = sources[pin.lower()]
        assert pts[0] == (0.0, 0)
        if pts[1][0] == pytest.approx(bg.RAMP_NS):     # a high pin rises with VDD
            assert pts[1][1] == 1
        cyc = bg.startup_cycles()
        assert bg.check_window(cyc, pin, pts, t0), pin
    assert bg.level_at(sources["cen"], bg.RAMP_NS + bg.SETTLE_NS / 2) == 1
    assert params["first_rise"] == pytest.approx(t0)
    assert params["read_word_0"] == bg.word(5)


def test_standby_stimulus_rests_with_clock_low_and_cen_high():
    sources, params = stimulus("standby")
    t_last = bg.rise_ns(len(bg.standby_cycles()))
    t_end = params["stimulus_end"]
    assert t_end == pytest.approx(t_last + bg.STANDBY_NS)
    for t in (t_last - 5.0, t_last + 100.0, t_end):
        assert bg.level_at(sources["clk"], t) == 0
        assert bg.level_at(sources["cen"], t) == 1
    for t in (bg.rise_ns(0), bg.rise_ns(1)):
        assert bg.level_at(sources["cen"], t) == 1         # idle cycles: no access


def test_a_garbled_stimulus_file_is_caught():
    text = (CASES / "macro_rw_stimulus.inc").read_text()
    good = parse_stimulus(text)
    check_stimulus(good, bg.macro_rw_cycles())
    word3 = bg.expected_reads(bg.macro_rw_cycles())[3]
    wrong_word = text.replace(f"read_word_3 = {word3}\n", f"read_word_3 = {word3 ^ 1}\n")
    with pytest.raises(AssertionError):
        check_stimulus(parse_stimulus(wrong_word), bg.macro_rw_cycles())
    lines = text.splitlines()
    a2 = next(i for i, ln in enumerate(lines) if ln.startswith("va2 "))
    missing_line = "\n".join(lines[:a2 + 1] + lines[a2 + 2:])      # a continuation line lost
    with pytest.raises(AssertionError):
        check_stimulus(parse_stimulus(missing_line), bg.macro_rw_cycles())
    no_pin = "\n".join(ln for ln in lines if not ln.startswith("vdin7 "))
    with pytest.raises(AssertionError):
        check_stimulus(parse_stimulus(no_pin), bg.macro_rw_cycles())


def test_standby_state_sets_every_cell_to_its_word():
    text = (CASES / "standby_state.inc").read_text()
    ic = re.findall(r"v\(xmacro\.xcore\.xarray\.xc_r(\d+)_c(\d+)_(q|qb)\)=(\{vdd\}|0)", text)
    assert len(ic) == 2 * 256
    level = {(int(r), int(c), side): v == "{vdd}" for r, c, side, v in ic}
    for r in range(16):
        for c in range(16):
            bit = (bg.word(r) >> c) & 1
            assert level[(r, c, "q")] == bit and level[(r, c, "qb")] == 1 - bit
    assert ".csparam drawn_names = 1" in text
    for r in range(16):
        assert f".csparam stored_word_{r} = {bg.word(r)}" in text


def test_standby_state_names_the_schematic_array_on_request():
    text = bg.standby_state("schematic")
    assert "v(xmacro.xcore.xarray.xc_r3_c4.q)" in text and "v(xmacro.xcore.xarray.xc_r3_c4.qb)" in text
    assert "v(xmacro.xcore.xarray.xc_r3_c4_q)" not in text and ".csparam drawn_names = 0" in text


def test_standby_deck_probes_the_nodes_the_state_file_sets():
    deck = (ROOT / "benches" / "standby.sp").read_text()
    probe = re.search(r"v\((xmacro\.xcore\.xarray\.xc_r\{\$&r\}_c\{\$&c\}\{\$sep\}q)\)", deck).group(1)
    for names, sep in (("schematic", "."), ("drawn", "_")):
        node = probe.replace("{$&r}", "7").replace("{$&c}", "11").replace("{$sep}", sep)
        assert node == bg.storage_node(7, 11, "q", names)
    assert f'set sep = "{"_"}"' in deck and 'set sep = "."' in deck


# the hand-written decks

@pytest.mark.parametrize("name", list(bg.STIMULI))
def test_deck_includes_its_stimulus_and_runs_to_its_end(name):
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    assert f".include $ROOT/tests/cases/{name}_stimulus.inc" in deck
    _, params = stimulus(name)
    assert tran_stop_ns(deck) == pytest.approx(params["stimulus_end"])
    assert "reached_end" in deck
    assert "GENERATED" not in deck


def test_decks_measure_over_the_patterns_windows():
    power = (ROOT / "benches" / "power.sp").read_text()
    t_from = bg.rise_ns(4) - 1.0
    assert f"from={t_from:.1f}n to={t_from + 2 * bg.POWER_PAIRS * bg.PERIOD_NS:.1f}n" in power
    standby = (ROOT / "benches" / "standby.sp").read_text()
    _, params = stimulus("standby")
    t_end = params["stimulus_end"]
    assert f"from={t_end - 100:.1f}n to={t_end:.1f}n" in standby
    assert ".include $ROOT/tests/cases/standby_state.inc" in standby


def test_demo_reads_the_lines_the_deck_prints():
    from jerram import demo
    text = (ROOT / "benches" / "macro_rw.sp").read_text()
    lines = [ln.strip() for ln in text.splitlines() if ln.strip().startswith('echo "read at')]
    assert len(lines) == 1
    # the deck prints the vectors' values where '$&NAME' stands; the demo takes numbers there
    sample = lines[0].split('"')[1]
    for name, value in (("t_ns", "330"), ("address", "0"), ("word_expected", str(bg.word(0))),
                        ("word_got", "40503")):
        sample = sample.replace(f"$&{name}", value)
    m = demo.READ_LINE.search(sample)
    assert m and m.group(2) == "0" and m.group(3) == str(bg.word(0)) and m.group(4) == "40503"
    assert not demo.READ_LINE.search("read at 330 ns: address 0, expected 40503, read ")


def test_power_pins_move_on_after_the_last_read_as_in_a_longer_pattern():
    cycles = bg.power_cycles()
    longer = cycles + [bg.Cycle("w", bg.POWER_PAIRS, bg.word(bg.POWER_PAIRS)),
                       bg.Cycle("r", bg.POWER_PAIRS, ~bg.word(bg.POWER_PAIRS) & 0xFFFF)]
    sources, params = stimulus("power")
    t_end = params["stimulus_end"]
    for pin in PINS:
        pts = bg.pin_pwl(longer, pin, bg.rise_ns(len(longer)))
        for k in range(int(t_end * 10) - 10):
            t = k * 0.1
            assert bg.level_at(sources[pin.lower()], t) == pytest.approx(bg.level_at(pts, t)), (pin, t)
