"""model_agreement: the timed model's read access against the core's, at one corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"

# The word read from row 15. Its ones are read over held zeros and its zeros over held
# ones, so one read times both DOUT edges; the far column 15 reads a 0 over a held 1.
WORD = 0x5A3C

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def figures(text):
    """Every 'name = number' line of a log; the last one of a name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def set_params(deck, params):
    """Replace the deck's own '.param name = value' defaults."""
    for name, value in params.items():
        deck, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value!r}",
                              deck, flags=re.M)
        if count != 1:
            raise SimulationError(f"no single .param {name} in the deck")
    return deck


def write_deck(name, workdir, params=None):
    deck = (BENCHES / f"{name}.sp").read_text()
    deck = deck.replace("SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"])
    deck = deck.replace("SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"])
    deck = deck.replace("SIGNOFF_ROOT", str(ROOT))
    deck = set_params(deck, params or {})
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    return path


def run_ngspice(deck, workdir, needed, cpu):
    started = os.times()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True)
    ended = os.times()
    cpu[deck.stem] = cpu.get(deck.stem, 0.0) + (ended.children_user - started.children_user
                                                 + ended.children_system - started.children_system)
    log = result.stdout + result.stderr
    (workdir / f"{deck.stem}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error", log, flags=re.M):
        raise SimulationError(f"{deck.name}: ngspice failed, see {deck.stem}.log")
    found = figures(result.stdout)
    missing = [name for name in needed if name not in found]
    if missing:
        raise SimulationError(f"{deck.name}: no {', '.join(missing)}, see {deck.stem}.log")
    return found


# waveform tables

def read_table(path):
    lines = path.read_text().split("\n")
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    return list(zip(*rows))


def swing_mean(volts, values, v_low, v_high):
    """Mean of values over v_low..v_high, trapezoidal in the bitline voltage."""
    total = 0.0
    span = 0.0
    for i in range(len(volts) - 1):
        v0, v1 = volts[i], volts[i + 1]
        lo, hi = max(v0, v_low), min(v1, v_high)
        if hi <= lo:
            continue
        f0 = values[i] + (values[i + 1] - values[i]) * (lo - v0) / (v1 - v0)
        f1 = values[i] + (values[i + 1] - values[i]) * (hi - v0) / (v1 - v0)
        total += 0.5 * (f0 + f1) * (hi - lo)
        span += hi - lo
    if span <= 0:
        raise SimulationError("model_dc: the sweep does not cover the swing")
    return total / span


def trip_voltage(volts, so, vdd):
    """Bitline voltage at which the sense output crosses VDD/2, rising bitline."""
    half = 0.5 * vdd
    for i in range(len(volts) - 1):
        if so[i] >= half > so[i + 1]:
            return volts[i] + (volts[i + 1] - volts[i]) * (so[i] - half) / (so[i] - so[i + 1])
    raise SimulationError("model_dc: the sense output never crosses VDD/2")


def replica_dc(workdir, vdd, cpu):
    deck = write_deck("model_dc", workdir)
    run_ngspice(deck, workdir, [], cpu)
    volts, _, so, i_rep, i_cell, i_keep = read_table(workdir / "model_dc.dat")
    v_trip = trip_voltage(volts, so, vdd)
    keep = [-i for i in i_keep]
    # The replica column's current is k cells less its own keeper.
    ratio = [(r + kp) / c for r, kp, c in zip(i_rep, keep, i_cell)]
    # Currents are averaged over the swing from VDD down to the trip, which the
    # discharge runs through; the currents at the trip alone read about 5% low.
    return {
        "v_trip": v_trip,
        "dv_trip": vdd - v_trip,
        "i_cell": swing_mean(volts, i_cell, v_trip, vdd),
        "i_keep": swing_mean(volts, keep, v_trip, vdd),
        "k": swing_mean(volts, ratio, v_trip, vdd),
    }


def bitline_capacitance(workdir, v_trip, vdd, cpu):
    deck = write_deck("model_crep", workdir, {"v_trip": v_trip})
    f = run_ngspice(deck, workdir, ["q_1", "q_2", "q_data_1", "q_data_2", "q_wl_1", "q_wl_2"],
                    cpu)

    def capacitance(q_1, q_2, t_1, t_2, swing):
        # q = t * i_mean - c * swing for each ramp, with the same i_mean
        i_mean = (q_2 - q_1) / (t_2 - t_1)
        return (t_1 * i_mean - q_1) / swing

    return {"c_rep": capacitance(f["q_1"], f["q_2"], 0.5e-9, 1.5e-9, vdd - v_trip),
            "c_rbl": capacitance(f["q_data_1"], f["q_data_2"], 0.5e-9, 1.5e-9, vdd - v_trip),
            "c_wl_rep": capacitance(f["q_wl_1"], f["q_wl_2"], 0.2e-9, 0.6e-9, vdd)}


def path_delays(workdir, v_trip, cpu):
    deck = write_deck("model_row", workdir, {"v_trip": v_trip})
    row = run_ngspice(deck, workdir, ["t_clk_rwl", "t_det", "t_done_sae", "t_sae_edge"], cpu)
    deck = write_deck("model_sense", workdir, {"t_sae_edge": row["t_sae_edge"]})
    sense = run_ngspice(deck, workdir, ["t_sae_dout0", "t_sae_dout1"], cpu)
    return {
        "t_clk_rwl": row["t_clk_rwl"],
        "t_det": row["t_det"],
        "t_done_sae": row["t_done_sae"],
        "t_sae_dout": max(sense["t_sae_dout0"], sense["t_sae_dout1"]),
    }


# model in Icarus

MODEL_PARAMETERS = {
    "T_CLK_RWL": "t_clk_rwl", "C_REP": "c_rep", "DV_REP": "dv_rep", "K": "k",
    "I_CELL": "i_cell", "I_KEEP": "i_keep", "T_DET": "t_det", "T_DONE_SAE": "t_done_sae",
    "T_SAE_DOUT": "t_sae_dout", "C_RBL": "c_rbl", "DV_TRIP": "dv_trip",
}


def model_access(workdir, p):
    top = "jerram_model_read_tb"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(workdir / "model_read.vvp")]
    for name, key in MODEL_PARAMETERS.items():
        command += ["-P", f"{top}.{name}={p[key]:.6e}"]
    command += [str(MODEL / "jerram_model.sv"), str(MODEL / f"{top}.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog: " + result.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(workdir / "model_read.vvp")], cwd=workdir,
                            capture_output=True, text=True)
    found = figures(result.stdout)
    needed = ("t_model_ns", "t_rep_model_ns", "t_data_model_ns")
    if result.returncode != 0 or any(name not in found for name in needed):
        raise SimulationError("model read: " + result.stdout.strip() + result.stderr.strip())
    return {"t_model": found["t_model_ns"] * 1e-9,
            "t_rep_model": found["t_rep_model_ns"] * 1e-9,
            "t_data_model": found["t_data_model_ns"] * 1e-9}


# transistors

def state_lines(word, drawn, column_drawn=False):
    """.ic lines: row 15 holds word, the other rows and the output latches its complement."""
    sep = "_" if drawn else "."
    latch = "xcol{}.xsense_" if column_drawn else "xcol{}.xsense."
    lines = [f"* stored state for model_core_read, written by jerram/model_agreement.py",
             f".csparam word_read = {word}"]
    for row in range(16):
        stored = word if row == 15 else word ^ 0xFFFF
        for col in range(16):
            bit = (stored >> col) & 1
            cell = f"xcore.xarray.xc_r{row}_c{col}{sep}"
            q, qb = ("{vdd}", "0") if bit else ("0", "{vdd}")
            lines.append(f".ic v({cell}q)={q} v({cell}qb)={qb}")
    for col in range(16):
        bit = ((word ^ 0xFFFF) >> col) & 1
        q, qb = ("{vdd}", "0") if bit else ("0", "{vdd}")
        node = "xcore." + latch.format(col)
        lines.append(f".ic v({node}q)={q} v({node}qb)={qb}")
    node = "xcore.xrep." + latch.format("")
    lines.append(f".ic v({node}q)=0 v({node}qb)={{vdd}}")
    return "\n".join(lines) + "\n"


def core_access(workdir, v_trip, cpu):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    drawn = "xc_r0_c0_q" in netlist
    column_drawn = "xsense_q" in netlist
    (workdir / "model_core_state.inc").write_text(state_lines(WORD, drawn, column_drawn))
    deck = write_deck("model_core_read", workdir, {"v_trip": v_trip})
    found = run_ngspice(deck, workdir, ["t_access", "t_clk_rwl", "t_rep", "t_det",
                                        "t_done_sae", "t_sae_dout"], cpu)
    found["drawn"] = drawn
    return found


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cpu = {}
    try:
        p = replica_dc(workdir, vdd, cpu)
        p.update(bitline_capacitance(workdir, p["v_trip"], vdd, cpu))
        # The rising replica wordline couples charge into the bitline (wire and read
        # access overlap), which the cells discharge too, so it adds to the swing.
        p["dv_rep"] = vdd - p["v_trip"] + p["c_wl_rep"] * vdd / p["c_rep"]
        p.update(path_delays(workdir, p["v_trip"], cpu))
        model = model_access(workdir, p)
        spice = core_access(workdir, p["v_trip"], cpu)
    except SimulationError as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1

    t_spice = spice["t_access"]
    t_model = model["t_model"]

    # figures
    print(f"access_error_pct = {100 * abs(t_model - t_spice) / t_spice:.3f}")
    print(f"t_model_ns = {t_model * 1e9:.4f}")
    print(f"t_spice_ns = {t_spice * 1e9:.4f}")

    # parameters
    print(f"c_rep_ff = {p['c_rep'] * 1e15:.2f}")
    print(f"dv_rep_v = {p['dv_rep']:.4f}")
    print(f"k = {p['k']:.3f}")
    print(f"i_cell_ua = {p['i_cell'] * 1e6:.3f}")
    print(f"i_keep_ua = {p['i_keep'] * 1e6:.3f}")
    print(f"c_wl_rep_ff = {p['c_wl_rep'] * 1e15:.2f}")
    print(f"dv_trip_v = {p['dv_trip']:.4f}")
    print(f"c_rbl_ff = {p['c_rbl'] * 1e15:.2f}")

    # each term, model beside the core's waveform
    terms = [("t_clk_rwl", p["t_clk_rwl"], spice["t_clk_rwl"]),
             ("t_rep", model["t_rep_model"], spice["t_rep"]),
             ("t_det", p["t_det"], spice["t_det"]),
             ("t_done_sae", p["t_done_sae"], spice["t_done_sae"]),
             ("t_sae_dout", p["t_sae_dout"], spice["t_sae_dout"])]
    for name, model_value, spice_value in terms:
        print(f"{name}_ns = {model_value * 1e9:.4f}")
        print(f"{name}_spice_ns = {spice_value * 1e9:.4f}")
    # the model's X check: the data column's latch input after RWL, bitline and detector
    print(f"t_data_ns = {model['t_data_model'] * 1e9:.4f}")

    cost = ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items())
    print(f"model_agreement: ngspice CPU {sum(cpu.values()):.0f} s ({cost}); core array "
          f"{'extracted' if spice['drawn'] else 'schematic'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
