"""The datasheet's figure tables and plots, from the folder of one whole `signoff run`.

    python3 -m jerram.datasheet [BUILD] [--doc DOC]

BUILD is a run's build folder (default build/signoff/jerram), holding spec/values.csv and
each run's folder under spec/BENCH/WHERE. Writes DOC/figures.md (generated: it says so in
its first line) and the plots DOC/butterfly.png, DOC/read_access.png and
DOC/read_wave.png. Exits 1 naming what is missing when a file the tables or plots need
is not there.
"""

from __future__ import annotations

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

#: What each bench simulates, as the datasheet names its sources.
SOURCE = {
    "macro_rw": "extracted",
    "read_access": "extracted",
    "standby": "extracted",
    "power": "extracted",
    "startup": "extracted",
    "hold_snm": "schematic (cell)",
    "write_margin": "schematic (cell)",
    "read_margin": "slice",
    "read_back_to_back": "slice",
    "write_pulse": "slice",
    "write_end": "slice",
    "address_race": "slice",
    "model_agreement": "model against extracted",
    "bist_bench": "model (Icarus)",
    "bist_flow": "routed (OpenSTA)",
    "array_rw": "extracted",
}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
CORNER_ORDER = ("tt", "ss", "ff", "sf", "fs")


class Missing(Exception):
    pass


def rows_of(config: Path) -> dict[str, dict]:
    """Every [[spec]] row of a configuration and its included files, by name."""
    data = tomllib.loads(config.read_text())
    rows = {}
    include = data.get("include")
    for inc in [include] if isinstance(include, str) else include or []:
        rows.update(rows_of(Path(inc)))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def printed(folder: Path) -> dict[str, float]:
    """The "name = number" lines of every log in one run's folder."""
    figures = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            m = FIGURE.match(line)
            if m:
                figures[m.group(1)] = float(m.group(2))
    return figures


def figures_table(build: Path, rows: dict[str, dict]) -> list[str]:
    values = build / "spec" / "values.csv"
    if not values.is_file():
        raise Missing(f"{values}")
    lines = ["| row | where | figure | unit | source |", "|---|---|---|---|---|"]
    with values.open() as f:
        for rec in csv.DictReader(f):
            row = rows.get(rec["row"], {})
            bench = row.get("figure", "?.").split(".")[0]
            value = rec["value"]
            if value not in ("", None):
                value = f"{float(value):.4g}"
            lines.append(f"| {rec['row']} | {rec['where']} | {value} | {rec['unit']} "
                         f"| {SOURCE.get(bench, 'not named')} |")
    return lines


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, fig, out: Path) -> str:
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return str(out)


def read_wave(build: Path, doc: Path) -> str:
    plt = pyplot()

    found = sorted((build / "spec" / "read_access").glob("ss_temp_-40*/read_wave.dat"))
    if not found:
        raise Missing(f"{build}/spec/read_access/ss_temp_-40*/read_wave.dat")
    path = found[0]
    names = path.open().readline().split()
    data = np.loadtxt(path, skiprows=1)
    col = {n: data[:, i] for i, n in enumerate(names)}
    t = col["time"] * 1e9
    vdd = np.max(col["v(clk)"])

    # window: a read of row 15, from its CLK rise
    rwl = col["v(xcore.rwl15)"]
    up = np.nonzero((rwl[1:] >= vdd / 2) & (rwl[:-1] < vdd / 2))[0]
    if len(up) == 0:
        raise Missing(f"{path}: no rise of RWL15")
    clk = col["v(clk)"]
    rises = np.nonzero((clk[1:] >= vdd / 2) & (clk[:-1] < vdd / 2))[0]
    # the read of row 15 that discharges RBL15 (a 0 in column 15)
    t0 = None
    for i in up:
        start = t[rises[rises <= i][-1]]
        keep = (t >= start - 0.5) & (t <= start + 6.0)
        if np.min(col["v(xcore.rbl15)"][keep]) < vdd / 2:
            t0 = start
    if t0 is None:
        raise Missing(f"{path}: no read of row 15 that discharges RBL15")
    keep = (t >= t0 - 0.5) & (t <= t0 + 6.0)

    fig, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6))
    for ax, group in zip(axes, (
            (("v(clk)", "CLK"), ("v(xcore.rwl15)", "RWL15 (row end at the driver)"),
             ("v(xcore.rwl_rep)", "RWL_REP")),
            (("v(xcore.rbl15)", "RBL15"), ("v(xcore.rbl_rep)", "RBL_REP (replica)")),
            (("v(xcore.done)", "DONE"), ("v(xcore.sae)", "SAE"), ("v(dout15)", "DOUT15")))):
        for key, label in group:
            ax.plot(t[keep] - t0, col[key][keep], label=label)
        ax.set_ylabel("V")
        ax.legend(loc="right", fontsize=7)
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("ns after CLK rise")
    axes[0].set_title("Read of row 15, ss 1.08 V -40 C (read_access, extracted array)", fontsize=9)
    return save(plt, fig, doc / "read_wave.png")


def butterfly(build: Path, doc: Path) -> str:
    plt = pyplot()

    runs = sorted((build / "spec" / "hold_snm").glob("ff_temp_85_vdd_1.08_sample_*"))
    if not runs:
        raise Missing(f"{build}/spec/hold_snm/ff_temp_85_vdd_1.08_sample_*")
    worst, worst_snm = None, None
    fig, ax = plt.subplots(figsize=(4.8, 4.8))
    for run in runs:
        snm = printed(run).get("hsnm_mv")
        curves = []
        for name in ("vtc_q.dat", "vtc_qb.dat"):
            data = np.loadtxt(run / name, skiprows=1)
            curves.append((data[:, 1], data[:, 2]))
        # both files as (Q, QB): the first forces Q, the second QB
        q1, qb1 = curves[0]
        qb2, q2 = curves[1]
        ax.plot(q1, qb1, color="0.8", lw=0.6)
        ax.plot(q2, qb2, color="0.8", lw=0.6)
        if snm is not None and (worst_snm is None or snm < worst_snm):
            worst, worst_snm = (q1, qb1, q2, qb2), snm
    if worst is None:
        raise Missing("hsnm_mv in the hold_snm runs' post.log")
    q1, qb1, q2, qb2 = worst
    ax.plot(q1, qb1, color="C0", lw=1.4, label=f"worst sample, {worst_snm:.0f} mV")
    ax.plot(q2, qb2, color="C0", lw=1.4)
    ax.set_xlabel("V(Q)")
    ax.set_ylabel("V(QB)")
    ax.set_aspect("equal")
    ax.set_title(f"Hold butterfly, ff 1.08 V 85 C, {len(runs)} mismatch samples\n"
                 "(hold_snm, schematic cell)", fontsize=9)
    ax.legend(loc="upper right", fontsize=8)
    return save(plt, fig, doc / "butterfly.png")


def access_plot(build: Path, doc: Path) -> str:
    plt = pyplot()

    labels, spice, model = [], [], []
    for folder in sorted((build / "spec" / "model_agreement").glob("*")):
        f = printed(folder)
        if "t_spice_ns" in f and "t_model_ns" in f:
            labels.append(folder.name)
            spice.append(f["t_spice_ns"])
            model.append(f["t_model_ns"])
    slow = []
    for folder in sorted((build / "spec" / "read_access").glob("ss_temp_*")):
        f = printed(folder)
        if "t_access_ns" in f:
            slow.append((folder.name, f["t_access_ns"]))
    if not labels and not slow:
        raise Missing(f"{build}/spec/model_agreement and read_access figures")
    order = sorted(range(len(labels)), key=lambda i: CORNER_ORDER.index(labels[i])
                   if labels[i] in CORNER_ORDER else 9)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    x = np.arange(len(order))
    ax.plot(x, [spice[i] for i in order], "o", label="transistors, one read (model_agreement)")
    ax.plot(x, [model[i] for i in order], "x", ms=9, label="timed model")
    names = [labels[i] for i in order]
    for k, (name, value) in enumerate(slow):
        ax.plot(len(order) + k, value, "s", color="C2",
                label="transistors, far row, every bit (read_access)" if k == 0 else None)
        names.append(name.replace("_temp_", " ") + " C")
    ax.axhline(6.0, color="C3", lw=1, ls="--", label="limit 6 ns")
    ax.set_xticks(range(len(names)), names, fontsize=8)
    ax.set_ylabel("CLK rise to DOUT (ns)")
    ax.set_ylim(0, 6.5)
    ax.set_title("Read access by corner (extracted array)", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(alpha=0.3)
    return save(plt, fig, doc / "read_access.png")


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m jerram.datasheet")
    parser.add_argument("build", nargs="?", default="build/signoff/jerram")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--run", help="the run's name for the table's heading (default: the folder)")
    opts = parser.parse_args(argv[1:])
    build, doc = Path(opts.build), Path(opts.doc)
    try:
        rows = rows_of(Path("signoff/jerram.toml"))
        array_rows = rows_of(Path("signoff/jerram_array.toml"))
        lines = ["<!-- GENERATED by jerram/datasheet.py from a whole signoff run; do not edit. -->",
                 "# jerram: every row's figure at every corner", "",
                 f"From {opts.run or '`' + str(build) + '`'} (`signoff run signoff/jerram.toml`). Source: *extracted* is the "
                 "macro with the drawn array's, decoder's and columns' capacitance-only extraction, *schematic (cell)* "
                 "one cell, *slice* a schematic slice with the drawn column (in address_race also the drawn decoder) "
                 "and the drawn array's line capacitance, "
                 "*model* the timed SystemVerilog model. Mismatch rows give mean - 3 sigma and "
                 "mean + 3 sigma where signoff prints both.", ""]
        lines += figures_table(build, rows)
        array_build = build.parent / "jerram_array"
        if (array_build / "spec" / "values.csv").is_file():
            lines += ["", "## jerram_array alone", ""]
            lines += figures_table(array_build, array_rows)
        doc.mkdir(parents=True, exist_ok=True)
        (doc / "figures.md").write_text("\n".join(lines) + "\n")
        made = [str(doc / "figures.md"), butterfly(build, doc), access_plot(build, doc),
                read_wave(build, doc)]
    except Missing as e:
        print(f"datasheet: missing {e}", file=sys.stderr)
        return 1
    print("\n".join(made))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
