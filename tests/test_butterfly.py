"""Tests of the butterfly hold-SNM extraction and of the hold_snm bench's post step.

The known answers come from clipped piecewise-linear inverters,
    out = clip(m - G * (in - m), 0, V)   (trip point m, gain G),
whose largest lobe squares are worked out by hand: the square's diagonal is a
slope +1 line y = x + c (upper-left lobe) or y = x - c (lower-right lobe) between the
two curves, its side grows linearly with c while both ends meet the sloped parts,
and is largest where the first end reaches a flat (clipped) part:
    upper-left:  side = m1 - m2 + c*(G-1)/(G+1),  c* = min((V-m1), m2) * (G+1)/G
    lower-right: side = m2 - m1 + c*(G-1)/(G+1),  c* = min(m1, (V-m2)) * (G+1)/G
with curve A = (in, inverter m1) and curve B = (in, inverter m2). For m1 = m2 = V/2
this is V*(G-1)/(2G), which tends to V/2 for an ideal inverter.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jerram import butterfly_post
from jerram.butterfly import hold_snm

ROOT = Path(__file__).resolve().parents[1]


def inverter(m, gain, vdd):
    """Samples of a clipped linear inverter, its two kinks included exactly."""
    kinks = [m - (vdd - m) / gain, m + m / gain]
    x = np.union1d(np.linspace(0.0, vdd, 301), [k for k in kinks if 0 < k < vdd])
    return x, np.clip(m - gain * (x - m), 0.0, vdd)


def hand_lobes(m1, m2, gain, vdd):
    k = (gain - 1) / (gain + 1)
    c_ul = min(vdd - m1, m2) * (gain + 1) / gain
    c_lr = min(m1, vdd - m2) * (gain + 1) / gain
    return max(m1 - m2 + c_ul * k, 0.0), max(m2 - m1 + c_lr * k, 0.0)


def test_symmetric_cell_known_square():
    vdd = 1.2
    curve = inverter(0.6, 3.0, vdd)
    b = hold_snm(curve, curve, vdd)
    assert b.lobe_a_low.side == pytest.approx(0.4, abs=1e-9)  # 1.2 * (3-1) / (2*3)
    assert b.lobe_a_high.side == pytest.approx(0.4, abs=1e-9)
    assert b.snm == pytest.approx(0.4, abs=1e-9)
    # The upper-left square sits from (0, 0.8) to (0.4, 1.2).
    assert b.lobe_a_low.x == pytest.approx(0.0, abs=1e-9)
    assert b.lobe_a_low.y == pytest.approx(0.8, abs=1e-9)


def test_hand_formula_matches_worked_case():
    # The worked numbers, so that the formula itself is pinned: V = 1, G = 4.
    assert hand_lobes(0.45, 0.55, 4.0, 1.0) == pytest.approx((0.3125, 0.4375), abs=1e-12)


@pytest.mark.parametrize(
    "m1, m2, gain, vdd",
    [(0.45, 0.55, 4.0, 1.0), (0.50, 0.62, 8.0, 1.08), (0.70, 0.55, 20.0, 1.32)],
)
def test_unequal_lobes_either_order_and_direction(m1, m2, gain, vdd):
    a, b = inverter(m1, gain, vdd), inverter(m2, gain, vdd)
    low, high = hand_lobes(m1, m2, gain, vdd)
    assert abs(low - high) > 0.05  # really unequal
    r = hold_snm(a, b, vdd)
    assert r.lobe_a_low.side == pytest.approx(low, abs=1e-9)
    assert r.lobe_a_high.side == pytest.approx(high, abs=1e-9)
    assert r.snm == pytest.approx(min(low, high), abs=1e-9)
    # Swapped order: the same smaller lobe, the lobes trade places.
    s = hold_snm(b, a, vdd)
    assert s.snm == pytest.approx(min(low, high), abs=1e-9)
    assert s.lobe_a_low.side == pytest.approx(high, abs=1e-9)
    assert s.lobe_a_high.side == pytest.approx(low, abs=1e-9)
    # Downward sweeps give the same result.
    rev = lambda c: (c[0][::-1], c[1][::-1])  # noqa: E731
    for args in [(rev(a), b), (a, rev(b)), (rev(a), rev(b))]:
        t = hold_snm(*args, vdd)
        assert t.lobe_a_low.side == pytest.approx(low, abs=1e-9)
        assert t.lobe_a_high.side == pytest.approx(high, abs=1e-9)


def test_lost_state_counts_zero():
    # Trip points 0.3 and 0.7 at gain 2: the upper-left lobe is gone (hand: -0.05).
    a, b = inverter(0.3, 2.0, 1.0), inverter(0.7, 2.0, 1.0)
    r = hold_snm(a, b, 1.0)
    assert r.lobe_a_low.side == 0.0
    assert r.lobe_a_high.side == pytest.approx(0.55, abs=1e-9)
    assert r.snm == 0.0


def test_uneven_sampling_between_curves():
    # Curves need not share a grid; a dense smooth curve against a coarse one.
    vdd = 1.0
    x1 = np.linspace(0, vdd, 2001)
    x2 = np.linspace(0, vdd, 37)
    f = lambda x: vdd / (1 + np.exp((x - 0.5) / 0.03))  # noqa: E731
    r = hold_snm((x1, f(x1)), (x2, f(x2)), vdd)
    dense = hold_snm((x1, f(x1)), (x1, f(x1)), vdd)
    assert r.snm == pytest.approx(dense.snm, abs=5e-3)
    assert 0.35 < dense.snm < 0.5


def good():
    return inverter(0.5, 5.0, 1.0)


@pytest.mark.parametrize(
    "curve, message",
    [
        ((np.linspace(0, 0.8, 101), np.clip(0.5 - 5 * (np.linspace(0, 0.8, 101) - 0.5), 0, 1)),
         "truncated"),
        ((np.linspace(0.2, 1.0, 101), np.clip(0.5 - 5 * (np.linspace(0.2, 1, 101) - 0.5), 0, 1)),
         "truncated"),
        ((np.linspace(0, 1, 101), np.where(np.arange(101) == 40, np.nan, 0.5)), "NaN"),
        ((np.linspace(0, 1, 10), np.linspace(1, 0, 10)), "points"),
        ((np.linspace(0, 1, 101), np.linspace(1, 0, 100)), "forced values but"),
        ((np.r_[np.linspace(0, 1, 60), np.linspace(0.99, 0.5, 41)], np.linspace(1, 0, 101)),
         "monotonic"),
        ((np.linspace(0, 1, 101), np.random.default_rng(1).uniform(0, 1, 101)), "rises"),
        ((np.linspace(0, 1, 101), np.linspace(0, 1, 101)), "rises"),
        ((np.linspace(0, 1, 101), np.full(101, 0.9)), "VDD/2"),
        ((np.linspace(0, 1, 101), np.linspace(3, 0, 101)), "rails"),
        ((np.linspace(0, 1, 101),), "pair"),
    ],
)
def test_bad_curves_raise(curve, message):
    with pytest.raises(ValueError, match=message):
        hold_snm(curve, good(), 1.0)
    with pytest.raises(ValueError, match=message):
        hold_snm(good(), curve, 1.0)


def test_bad_vdd_raises():
    with pytest.raises(ValueError, match="vdd"):
        hold_snm(good(), good(), 0.0)
    # A sweep to 1.0 V checked against 1.2 V is truncated.
    with pytest.raises(ValueError, match="truncated"):
        hold_snm(good(), good(), 1.2)


# ---- the post step -----------------------------------------------------------------


def write_vtc(path, forced_name, resp_name, forced, resp, vdd, drop_rows=0):
    """A file as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    lines = [f" v-sweep         {forced_name}      {resp_name}     v(vdd)         "]
    for f, r in zip(forced[: len(forced) - drop_rows], resp[: len(resp) - drop_rows]):
        lines.append(f" {f:.8e}  {f:.8e}  {r:.8e}  {vdd:.8e} ")
    path.write_text("\n".join(lines) + "\n")


def write_pair(folder, m_q=0.45, m_qb=0.55, gain=4.0, vdd=1.0, drop_rows=0):
    xq, rq = inverter(m_q, gain, vdd)  # QB as a function of Q
    xb, rb = inverter(m_qb, gain, vdd)  # Q as a function of QB
    write_vtc(folder / butterfly_post.FILE_Q, "v(xcell.q)", "v(xcell.qb)", xq, rq, vdd,
              drop_rows)
    write_vtc(folder / butterfly_post.FILE_QB, "v(xcell.qb)", "v(xcell.q)", xb, rb, vdd)


def test_post_prints_known_margin(tmp_path, capsys):
    write_pair(tmp_path)
    assert butterfly_post.main([str(tmp_path)]) == 0
    out = dict(
        (k.strip(), float(v)) for k, v in
        (line.split("=") for line in capsys.readouterr().out.splitlines() if "=" in line)
    )
    assert out["lobe_q0_mv"] == pytest.approx(312.5, abs=1e-3)
    assert out["lobe_q1_mv"] == pytest.approx(437.5, abs=1e-3)
    assert out["hsnm_mv"] == pytest.approx(312.5, abs=1e-3)


def test_post_reads_signoff_dir(tmp_path):
    write_pair(tmp_path, m_q=0.55, m_qb=0.45)
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    p = subprocess.run([sys.executable, "-m", "jerram.butterfly_post"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    assert "hsnm_mv = 312.5" in p.stdout
    assert "lobe_q0_mv = 437.5" in p.stdout


def test_post_missing_file_fails(tmp_path, capsys):
    write_pair(tmp_path)
    (tmp_path / butterfly_post.FILE_QB).unlink()
    assert butterfly_post.main([str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert "hsnm_mv" not in captured.out
    assert butterfly_post.FILE_QB in captured.err


@pytest.mark.parametrize(
    "garble",
    [
        lambda p: p.write_text(""),
        lambda p: p.write_text(p.read_text().replace("v(xcell.qb)", "v(xcell.x)", 1)),
        lambda p: p.write_text(p.read_text().replace("e-01", "e-0x", 3)),
        lambda p: p.write_text("\n".join(p.read_text().splitlines()[:-1] + [" 1.0 1.0"])),
        lambda p: p.write_text(p.read_text().replace("1.00000000e+00 \n", "9.0e-01 \n", 5)),
    ],
    ids=["empty", "no-column", "not-a-number", "short-row", "vdd-moves"],
)
def test_post_garbled_file_fails(tmp_path, capsys, garble):
    write_pair(tmp_path)
    garble(tmp_path / butterfly_post.FILE_Q)
    assert butterfly_post.main([str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert "hsnm_mv" not in captured.out
    assert captured.err.strip()


def test_post_truncated_sweep_fails(tmp_path, capsys):
    write_pair(tmp_path, drop_rows=60)  # the Q sweep stops at 0.8 V
    assert butterfly_post.main([str(tmp_path)]) != 0
    assert "truncated" in capsys.readouterr().err


def test_post_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert butterfly_post.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
