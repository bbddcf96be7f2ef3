"""Tests of the layout rule measurement (jerram.layout_rules) on generated layouts."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from jerram import layout_rules

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location(
    "layout_rules_cases", ROOT / "tests" / "cases" / "layout_rules_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def measure(tmp_path, name, reverse=False):
    return layout_rules.check(str(cases.write(name, tmp_path, reverse)))


def counts(report):
    wide = {name: len(r.violations) for name, r in report.wide.items() if r is not None}
    return len(report.lu_b.areas), wide


# clean layout

def test_clean_layout_passes(tmp_path, capsys):
    assert layout_rules.main([str(cases.write("clean", tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "lu_b violations = 0 (farthest N+ point 4.00 um from a tie" in out
    for rule in ("m1_wide_space", "m1_wide10_space", "m2_wide_space", "m2_wide10_space",
                 "tm2_wide_space"):
        assert f"{rule} violations = 0\n" in out
    assert "m3_wide_space: no shapes on Metal3" in out
    assert out.rstrip().endswith("layout_rules: PASS, violations = 0")


# LU.b

@pytest.mark.parametrize("name, violations, farthest", [
    ("lu_b_25", 1, 25.00),
    ("lu_b_19", 0, 19.00),
    ("lu_b_diagonal", 1, 20.59),          # a square check passes it (18 and 10 um < 20 um)
    ("lu_b_diagonal_inside", 0, 19.90),
    ("lu_b_ring", 1, 24.00),              # the ring's hole is kept when the tie is grown
    ("lu_b_uncontacted", 1, 25.00),       # p+ active without Cont 1 um away is no tie
    ("lu_b_tie_in_nwell", 1, 25.00),      # a contacted p+ in NWell is no substrate tie
    ("lu_b_hierarchy", 1, 25.00),
])
def test_lu_b_tie_distance(tmp_path, name, violations, farthest):
    report = measure(tmp_path, name)
    assert len(report.lu_b.areas) == violations
    assert report.lu_b.farthest == pytest.approx(farthest, abs=0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_lu_b_farthest_in_both_orders(tmp_path, reverse):
    report = measure(tmp_path, "lu_b_two", reverse)
    assert len(report.lu_b.areas) == 2
    assert report.lu_b.farthest == pytest.approx(25.00, abs=0.01)


def test_lu_b_violation_location(tmp_path):
    box = measure(tmp_path, "lu_b_25").lu_b.areas[0]
    assert (box.center().x, box.center().y) == pytest.approx((25.75, 0.50), abs=0.001)


# wide-metal spacing

@pytest.mark.parametrize("name, rule, closest", [
    ("m1_wide_020", "m1_wide_space", 0.200),
    ("m1_wide_022", None, None),            # a space of exactly 0.22 um meets the rule
    ("m1_wide_023", None, None),
    ("m1_width_031", "m1_wide_space", 0.200),
    ("m1_width_030", None, None),           # 0.30 um is not wider than 0.30 um
    ("m1_narrow_020", None, None),          # the kit's ordinary Metal1 space (M1.b, 0.18 um) is left to its DRC
    ("m1_run_08", None, None),
    ("m1_run_10", None, None),              # a run of exactly 1 um is not above 1 um
    ("m1_run_11", "m1_wide_space", 0.200),
    ("m1_both_wide", "m1_wide_space", 0.200),
    ("m1_hierarchy", "m1_wide_space", 0.200),
    ("m1_wide10_050", "m1_wide10_space", 0.500),
    ("m2_wide_022", "m2_wide_space", 0.220),
    ("m2_wide_024", None, None),
    ("m2_wide_025", None, None),
    ("m2_width_040", "m2_wide_space", 0.220),
    ("m2_width_039", None, None),
    ("m2_narrow_022", None, None),          # the kit's ordinary Metal2 space (M2.b, 0.21 um) is left to its DRC
    ("m2_run_08", None, None),
    ("m2_wide10_050", "m2_wide10_space", 0.500),
    ("m2_wide10_width_10", None, None),
    ("m2_wide10_run_10", None, None),
    ("tm2_040", "tm2_wide_space", 4.000),
    ("tm2_050", None, None),
    ("tm2_051", None, None),
    ("tm2_run_50", None, None),
])
def test_wide_space(tmp_path, name, rule, closest):
    report = measure(tmp_path, name)
    lu_b, wide = counts(report)
    assert lu_b == 0
    assert {r: n for r, n in wide.items() if n} == ({rule: 1} if rule else {})
    if rule:
        assert report.wide[rule].violations[0].space == pytest.approx(closest, abs=0.0005)


def test_wide_space_run_is_the_facing_length(tmp_path):
    violation = measure(tmp_path, "m1_run_11").wide["m1_wide_space"].violations[0]
    assert violation.run == pytest.approx(1.10, abs=0.001)
    assert (violation.center.x, violation.center.y) == pytest.approx((1.10, 10.55), abs=0.001)


@pytest.mark.parametrize("reverse", [False, True])
def test_wide_space_counts_in_both_orders(tmp_path, reverse):
    report = measure(tmp_path, "m1_unequal", reverse)
    spaces = [v.space for v in report.wide["m1_wide_space"].violations]
    assert spaces == pytest.approx([0.200, 0.210], abs=0.0005)

    jog = measure(tmp_path, "m1_jog", reverse).wide["m1_wide_space"].violations
    assert len(jog) == 1
    assert jog[0].space == pytest.approx(0.200, abs=0.0005)

    for name in ("m1_wide_020", "m1_both_wide", "tm2_040"):
        assert sum(counts(measure(tmp_path, name, reverse))[1].values()) == 1


# inputs that cannot be measured

def test_missing_file_fails(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "jerram_array.gds")]) == 2
    assert "no layout file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB\n" * 20)
    assert layout_rules.main([str(path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_truncated_file_fails(tmp_path, capsys):
    data = cases.write("clean", tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    assert layout_rules.main([str(path)]) == 2
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("no_activ", "no Activ"),
    ("no_tie", "no contacted p+ substrate tie"),
    ("no_metal1", "no Metal1"),
    ("two_tops", "several top cells"),
    ("undefined_child", "places undefined cells: tap"),
])
def test_missing_layer_or_cell_fails(tmp_path, capsys, name, message):
    assert layout_rules.main([str(cases.write(name, tmp_path))]) == 2
    assert message in capsys.readouterr().err


def test_top_cell_by_name(tmp_path, capsys):
    path = str(cases.write("two_tops", tmp_path))
    assert layout_rules.main([path, "--top", "top"]) == 0
    assert layout_rules.main([path, "--top", "nokit"]) == 2
    assert "no cell nokit" in capsys.readouterr().err


def test_command_line_exit_codes(tmp_path):
    def run(path):
        return subprocess.run([sys.executable, "-m", "jerram.layout_rules", str(path)],
                              cwd=ROOT, capture_output=True, text=True)

    failing = run(cases.write("lu_b_25", tmp_path))
    assert failing.returncode == 1
    assert "lu_b violations = 1 (farthest N+ point 25.00 um" in failing.stdout
    assert "at (25.75, 0.50) um" in failing.stdout
    assert run(cases.write("clean", tmp_path)).returncode == 0
    assert run(tmp_path / "absent.gds").returncode == 2
