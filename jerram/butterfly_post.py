"""Post step of the hold_snm bench: the hold static noise margin from its two VTC files.

Run from the project's root after each run of benches/hold_snm.sp:

    python3 -m jerram.butterfly_post [FOLDER]

FOLDER defaults to $SIGNOFF_DIR, the run's folder, where the deck's ngspice `wrdata`
(with wr_vecnames and wr_singlescale) left two files:

    vtc_q.dat    Q forced: columns v-sweep, v(xcell.q), v(xcell.qb), v(vdd)
    vtc_qb.dat   QB forced: columns v-sweep, v(xcell.qb), v(xcell.q), v(vdd)

The forced node's own voltage (not the sweep value) is taken as the input, and the
cell's supply v(vdd) as VDD. Prints, in millivolts,

    lobe_q0_mv = ...   largest square of the lobe of the state Q = 0
    lobe_q1_mv = ...   the same for Q = 1
    hsnm_mv = ...      the smaller of the two

and exits 1 with a message on stderr, printing no figure, when a file is missing or
garbled or the curves fail the checks of jerram.butterfly.hold_snm.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from jerram.butterfly import hold_snm

FILE_Q = "vtc_q.dat"
FILE_QB = "vtc_qb.dat"
NODE_Q = "v(xcell.q)"
NODE_QB = "v(xcell.qb)"
NODE_VDD = "v(vdd)"
#: The supply column may wander by this much (volts) over a sweep, no more.
VDD_TOL = 1e-3


class PostError(Exception):
    """A missing or garbled input file."""


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file written with wr_vecnames, by vector name."""
    if not path.is_file():
        raise PostError(f"{path.name}: missing (did the hold_snm deck run to its end?)")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise PostError(f"{path.name}: no data")
    names = lines[0]
    if len(set(names)) != len(names):
        raise PostError(f"{path.name}: repeated column names {names}")
    rows = []
    for n, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PostError(f"{path.name}: line {n} has {len(fields)} fields, "
                            f"{len(names)} expected")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise PostError(f"{path.name}: line {n} is not numbers: {' '.join(fields)}") \
                from None
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(names)}


def read_curve(path: Path, forced: str, response: str) -> tuple[np.ndarray, np.ndarray, float]:
    """(forced, response, vdd) from one VTC file."""
    cols = read_wrdata(path)
    for name in (forced, response, NODE_VDD):
        if name not in cols:
            raise PostError(f"{path.name}: no column {name} (has {sorted(cols)})")
    vdd = cols[NODE_VDD]
    if not np.all(np.isfinite(vdd)) or np.ptp(vdd) > VDD_TOL:
        raise PostError(f"{path.name}: {NODE_VDD} is not a steady supply")
    return cols[forced], cols[response], float(np.median(vdd))


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("butterfly_post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        q, qb_of_q, vdd_a = read_curve(folder / FILE_Q, NODE_Q, NODE_QB)
        qb, q_of_qb, vdd_b = read_curve(folder / FILE_QB, NODE_QB, NODE_Q)
        if abs(vdd_a - vdd_b) > VDD_TOL:
            raise PostError(f"the two files disagree on VDD: {vdd_a:.4f} and {vdd_b:.4f} V")
        result = hold_snm((q, qb_of_q), (qb, q_of_qb), vdd_a)
    except (PostError, ValueError) as err:
        print(f"butterfly_post: {folder}: {err}", file=sys.stderr)
        return 1
    # Curve A is QB against Q, so its "forced node low" lobe is the state Q = 0.
    print(f"lobe_q0_mv = {result.lobe_a_low.side * 1e3:.2f}")
    print(f"lobe_q1_mv = {result.lobe_a_high.side * 1e3:.2f}")
    print(f"hsnm_mv = {result.snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
