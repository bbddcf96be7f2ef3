"""Tests of jerram_macro (cells/jerram_macro.sp) and of the benches that place it."""

import importlib.util
import re
from pathlib import Path

from jerram import benchgen as bg

ROOT = Path(__file__).resolve().parents[1]



def bus(name, width):
    return [f"{name}{b}" for b in reversed(range(width))]


MACRO_PINS = (["CLK", "CEN", "WEN"] + bus("A", 4) + bus("DIN", 16) + bus("DOUT", 16)
              + ["TEST_EN", "BIST_START", "BIST_DONE", "BIST_FAIL"] + bus("BIST_ADDR", 4)
              + ["VDD_CTRL", "VDD_ROW", "VDD_ARRAY", "VDD_COL", "VDD_BIST", "VSS"])
TEST_PORT = ["TCEN", "TWEN"] + bus("TA", 4) + bus("TD", 16)


def statements(text):
    out = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            out.append(line)
    return out


def subckt(path, name):
    """Ports and instances (name -> nets, cell) of one subcircuit."""
    ports, instances, inside = None, {}, False
    for s in statements(Path(path).read_text()):
        words = s.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0].lower().startswith("x"):
            instances[words[0]] = (words[1:-1], words[-1])
    return ports, instances


def routed_pins():
    spec = importlib.util.spec_from_file_location("routed_spice", ROOT / "flow" / "routed_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    pins = []
    for name, width in module.PINS:
        pins += bus(name, width) if width else [name]
    return pins


def test_macro_pins():
    ports, instances = subckt(ROOT / "cells" / "jerram_macro.sp", "jerram_macro")
    assert ports == MACRO_PINS
    assert sorted(cell for _, cell in instances.values()) == ["jerram_bist_routed", "jerram_core"]


def test_macro_wires_the_core_to_its_pins_and_the_controller():
    _, instances = subckt(ROOT / "cells" / "jerram_macro.sp", "jerram_macro")
    core_ports, _ = subckt(ROOT / "cells" / "jerram_core.sp", "jerram_core")
    nets = dict(zip(core_ports, instances["xcore"][0]))
    assert len(instances["xcore"][0]) == len(core_ports)
    for port, net in nets.items():
        if port in TEST_PORT:
            assert net == port.lower()
        else:
            assert net == port and net in MACRO_PINS

    bist_ports = routed_pins()
    assert len(instances["xbist"][0]) == len(bist_ports)
    bist = dict(zip(bist_ports, instances["xbist"][0]))
    for port, net in bist.items():
        if port in TEST_PORT:
            assert net == nets[port]
        elif port == "VDD":
            assert net == "VDD_BIST"
        else:
            assert net == port and net in MACRO_PINS


def test_benches_place_the_macro_and_not_its_parts():
    for name in ("standby", "test_mode"):
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
        for include in ("cells/jerram_core.sp", "build/flow/jerram_bist_routed.sp", "cells/jerram_macro.sp"):
            assert f".include $ROOT/{include}" in deck
        cells = [s.split()[-1] for s in statements(deck) if s.split()[0].lower().startswith("x")]
        assert cells == ["jerram_macro"]


def test_test_mode_holds_the_cell_the_state_file_names():
    deck = (ROOT / "benches" / "test_mode.sp").read_text()
    held = re.search(r"^rstuck stuck_s (\S+) ", deck, re.M).group(1)
    assert held == bg.storage_node(1, 5, "q")
    assert f"v({held})" in deck
