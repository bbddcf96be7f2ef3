"""Writes a bench's typical operating point as .nodeset guesses (tests/cases/NAME_nodeset.inc).

Given a converged operating point, the direct Newton step converges where the slice and
core benches otherwise fall back on gmin stepping, and a stale guess costs time, never a
wrong figure. The values come from ngspice's initial transient solution (the deck's .ic
lines applied) at the typical corner without mismatch, in volts; the same file serves every
corner and sample (at ss and ff the guess is 10% off the rails and still converges directly),
and the deck's .ic lines still win on their nodes.

Run: python3 -m jerram.nodeset BENCH [--deck DECK] [--out FILE]  (from the project root;
`make nodesets` writes every one). DECK names the ngspice deck of a command bench, whose
log DECK.log in the run's folder is read; --log reads a log already written and runs nothing.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TABLE_START = "Initial Transient Solution"
NODE_LINE = re.compile(r"^(\S+)\s+([-+0-9.eE]+)$")
VDD_PARAM = re.compile(r"^\.param vdd\s*=\s*([-+0-9.eE]+)\s*$", re.M | re.I)


class NodesetError(RuntimeError):
    pass


# ngspice log

def operating_point(log_text):
    """Node name -> volts from the log's initial transient solution (branch currents left out)."""
    lines = log_text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == TABLE_START)
    except StopIteration:
        raise NodesetError("no initial transient solution in the log") from None
    nodes = {}
    for line in lines[start + 1:]:
        text = line.strip()
        if text.startswith(("Node", "----")) or not text:
            if nodes and not text:
                break
            continue
        match = NODE_LINE.match(text)
        if not match:
            break
        name, value = match.group(1).lower(), float(match.group(2))
        if "#" not in name:
            nodes[name] = value
    if not nodes:
        raise NodesetError("the initial transient solution lists no nodes")
    return nodes


# netlist hierarchy

def logical_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def read_netlist(path, seen=None):
    """Every logical line of a deck and the files it includes (.include, not .lib)."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen or not path.is_file():
        return []
    seen.add(path)
    lines = []
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            lines += read_netlist(target, seen)
        else:
            lines.append(line)
    return lines


def instance_subckt(words):
    """The subcircuit an X line instantiates: its last word that is not name=value."""
    names = [w for w in words[1:] if "=" not in w]
    return names[-1].lower() if names else ""


def hierarchy(lines):
    """(top-level instances, subckt -> its instances), each instance -> the subckt it uses,
    counting only X lines."""
    top, subckts, current = {}, {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts.setdefault(current, {})
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            (top if current is None else subckts[current])[head] = instance_subckt(words)
    return top, subckts


def instance_paths(top, subckts):
    """Every instance path that is a subcircuit the netlist itself defines (not a kit device)."""
    paths = set()
    stack = [(name, cell) for name, cell in top.items() if cell in subckts]
    while stack:
        path, cell = stack.pop()
        paths.add(path)
        stack += [(f"{path}.{name}", inner) for name, inner in subckts[cell].items()
                  if inner in subckts]
    return paths


def named_nodes(nodes, paths):
    """The bench's own nodes and those inside the project's subcircuits."""
    return {name: value for name, value in nodes.items()
            if "." not in name or name.rsplit(".", 1)[0] in paths}


# nodeset file

def volts_text(volts):
    text = f"{volts:.4f}"
    return "0" if float(text) == 0 else text


def nodeset_text(nodes, vdd, title, command, corner="tt"):
    # Plain numbers, not fractions of {vdd}: ngspice stops on a .nodeset whose value is an
    # expression if its node is gone (an edit or a planted fault that removes a node), and
    # only warns on a number.
    lines = [f"* {title}: GENERATED by jerram/nodeset.py (make nodesets); rerun it, do not edit.",
             f"* {command}",
             f"* {len(nodes)} node voltages in volts ({corner}, {vdd:g} V, no mismatch)"]
    for name in sorted(nodes, key=node_order):
        lines.append(f".nodeset v({name})={volts_text(nodes[name])}")
    return "\n".join(lines) + "\n"


def node_order(name):
    """Hierarchy first, then numbers in names by value (xc_r2 before xc_r10)."""
    return [(int(part), "") if part.isdigit() else (-1, part)
            for part in re.split(r"(\d+)", name)]


# running the bench

def run_folder(config, bench, corner):
    """The run's folder: CORNER, or the one CORNER_... that a row's conditions named."""
    name = Path(config).stem
    spec = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench
    if (spec / corner).is_dir():
        return spec / corner
    found = sorted(spec.glob(f"{corner}_*"))
    if len(found) != 1:
        raise NodesetError(f"expected one run folder for {corner} in {spec}, found {len(found)}")
    return found[0]


def simulate(config, bench, corner):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise NodesetError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")


def deck_vdd(folder, deck_name):
    """The corner's vdd as signoff gave it to the deck."""
    for candidate in (folder / f"{deck_name}.sp", folder / "run.sp", folder / "header.spice"):
        if candidate.is_file():
            found = VDD_PARAM.findall(candidate.read_text(errors="replace"))
            if found:
                return float(found[-1])
    raise NodesetError(f"no .param vdd in the decks of {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerram.nodeset",
                                     description="A bench's typical operating point as .nodeset lines.")
    parser.add_argument("bench", help="bench of the configuration to run")
    parser.add_argument("--deck", help="ngspice deck of a command bench (its log DECK.log); "
                                       "default: the bench's own deck")
    parser.add_argument("--out", help="file to write; default tests/cases/DECK_nodeset.inc")
    parser.add_argument("--config", default="signoff/jerram.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--log", help="read this ngspice log (its deck beside it) and run nothing")
    args = parser.parse_args(argv)

    deck = args.deck or args.bench
    out = Path(args.out) if args.out else ROOT / "tests" / "cases" / f"{deck}_nodeset.inc"
    command = " ".join(["python3 -m jerram.nodeset", args.bench]
                       + (["--deck", args.deck] if args.deck else [])
                       + (["--out", args.out] if args.out else [])
                       + (["--corner", args.corner] if args.corner != "tt" else []))
    try:
        if args.log:
            log = Path(args.log)
        else:
            simulate(args.config, args.bench, args.corner)
            folder = run_folder(args.config, args.bench, args.corner)
            log = folder / (f"{args.deck}.log" if args.deck else "run.log")
        folder = log.parent
        deck_file = folder / (f"{log.stem}.sp")
        if not deck_file.is_file():
            deck_file = folder / "run.sp"
        vdd = deck_vdd(folder, log.stem)
        nodes = operating_point(log.read_text(errors="replace"))
        top, subckts = hierarchy(read_netlist(deck_file))
        nodes = named_nodes(nodes, instance_paths(top, subckts))
    except (NodesetError, OSError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1

    title = out.name.removesuffix(".inc").removesuffix("_nodeset") + " operating point"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(nodeset_text(nodes, vdd, title, command, args.corner))
    print(f"nodeset: {len(nodes)} nodes to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
