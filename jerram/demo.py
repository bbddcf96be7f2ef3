"""make demo: one run of macro_rw at the typical corner (120 mV p-p disturbance) through
signoff, then, for each read, the word written and the word read back (from the deck's
own strobes) and the bench's figures. The deck takes its expected words from its
stimulus file; the demo checks them against the pattern here, so a stale stimulus file
shows. The run's folder is build/demo.

Run: python3 -m jerram.demo
"""

import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from jerram import benchgen as bg

READ_LINE = re.compile(r"read at (\d+) ns: address (\d+), expected (\d+), read (\d+)")
FIGURE = re.compile(r"^(bit_errors|bits_checked|dout_extra_transitions)\s*=\s*(\S+)")

CONFIG = "signoff/jerram.toml"
OUT = Path("build/demo")
# the whole make demo, measured (notes/demo-progress.md)
CPU_MINUTES = 30
REPORT_EVERY_S = 60


def source_label(run_folder):
    """What the run simulated, from the cells signoff gave it and the configuration."""
    cells = (run_folder / "cells.spice").read_text(errors="replace")
    if not re.search(r"^\* jerram_array, extracted", cells, re.M):
        return "schematic: every block's hand-written netlist"
    config = tomllib.loads(Path(CONFIG).read_text())
    parasitics = next((c.get("parasitics") for c in config.get("cell", [])
                       if c.get("name") == "jerram_array"), None)
    kind = "capacitance-only " if parasitics == "c" else ""
    return f"extracted: the drawn array's {kind}extraction, the periphery schematic"


def simulator(run_folders):
    """The ngspice process running a deck in one of the run folders, or None."""
    decks = [str((f / "run.sp").resolve()) for f in run_folders]
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")
        except OSError:
            continue
        words = [w.decode(errors="replace") for w in command]
        if words and Path(words[0]).name == "ngspice" and any(d in words for d in decks):
            return int(entry.name)
    return None


def cpu_minutes(pid):
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK") / 60


def progress(started):
    minutes = (time.time() - started) / 60
    folders = sorted(OUT.glob("spec/macro_rw/tt*"))
    pid = simulator(folders)
    used = cpu_minutes(pid) if pid else None
    if used is None:
        what = "signoff is extracting the drawn array" if not folders else "waiting for ngspice"
        return f"  {minutes:5.1f} min: {what}"
    share = min(99, 100 * used / CPU_MINUTES)
    return f"  {minutes:5.1f} min: ngspice {used:4.1f} of about {CPU_MINUTES} CPU-minutes ({share:.0f}%)"


def run_signoff(cmd):
    started = time.time()
    proc = subprocess.Popen(cmd, text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    try:
        while True:
            try:
                out, err = proc.communicate(timeout=REPORT_EVERY_S)
                return proc.returncode, out, err
            except subprocess.TimeoutExpired:
                print(progress(started), flush=True)
    except KeyboardInterrupt:
        pid = simulator(sorted(OUT.glob("spec/macro_rw/tt*")))
        proc.terminate()
        if pid:
            try:
                os.kill(pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
        proc.wait()
        raise


def main():
    cmd = ["signoff", "sim", CONFIG, "macro_rw", "--corner", "tt", "--samples", "0",
           "--at", "vdist=0.12", "-j", "1", "--out", str(OUT)]
    print("macro_rw at tt (1.2 V, 27 C, 120 mV p-p 130 MHz disturbance): 730 ns of the whole macro,")
    print("16 writes, 16 reads, then read 3, write 9, idle, read 9. One ngspice run on one core takes")
    print(f"about {CPU_MINUTES} CPU-minutes (a whole make demo, measured). ngspice prints no simulated")
    print("time while it runs, so the demo prints the CPU time it has used every minute.")
    print("running:", " ".join(cmd), flush=True)
    try:
        code, out, err = run_signoff(cmd)
    except KeyboardInterrupt:
        print(f"\ndemo: stopped; the run's folder is {OUT}", file=sys.stderr)
        return 130
    logs = sorted(OUT.glob("spec/macro_rw/tt*/run.log"))
    if code != 0 or not logs:
        print(out, end="")
        print(err, end="", file=sys.stderr)
        print("demo: the macro_rw run failed or left no log", file=sys.stderr)
        return 1
    text = logs[0].read_text(errors="replace")
    reads = READ_LINE.findall(text)
    cycles = bg.macro_rw_cycles()
    pattern = [(c.addr, w) for c, w in zip([c for c in cycles if c.op == "r"], bg.expected_reads(cycles))]
    if len(reads) != len(pattern):
        print(f"demo: found {len(reads)} read lines in {logs[0]}", file=sys.stderr)
        return 1
    if [(int(a), int(e)) for _, a, e, _ in reads] != pattern:
        print("demo: the deck's expected words differ from the pattern: run make benches", file=sys.stderr)
        return 1
    print(f"\nmacro_rw at tt ({source_label(logs[0].parent)}; run folder {logs[0].parent}):")
    print(" time ns  address  written  read    ")
    bad = 0
    for t, a, e, r in reads:
        ok = int(e) == int(r)
        bad += not ok
        print(f"  {int(t):6d}  {int(a):7d}  0x{int(e):04X}   0x{int(r):04X}  {'ok' if ok else 'WRONG'}")
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            print(f"{m.group(1)} = {m.group(2)}")
    print("(the 'written' column is the word the pattern last wrote to that address; "
          "the last read follows a rewrite of address 9 and a blocked write)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
