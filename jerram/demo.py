"""make demo: runs macro_rw at the typical corner through signoff and prints, for each
address, the word written and the word read back (from the deck's own strobes), then
the bench's figures. The deck takes its expected words from its stimulus file; the
demo checks them against the pattern here, so a stale stimulus file shows. signoff
also runs the 200 mV stretch point of the same bench beside it (two runs, about 25
minutes); the table is from the 120 mV run. The run's folder is build/demo.

Run: python3 -m jerram.demo
"""

import re
import subprocess
import sys
from pathlib import Path

from jerram import benchgen as bg

READ_LINE = re.compile(r"read at (\d+) ns: address (\d+), expected (\d+), read (\d+)")
FIGURE = re.compile(r"^(bit_errors|bits_checked|dout_extra_transitions)\s*=\s*(\S+)")


def main():
    out = Path("build/demo")
    cmd = ["signoff", "sim", "signoff/jerram.toml", "macro_rw", "--corner", "tt",
           "--samples", "0", "-j", "2", "--out", str(out)]
    print("running:", " ".join(cmd), flush=True)
    res = subprocess.run(cmd, text=True, capture_output=True)
    print(res.stdout, end="")
    logs = sorted(out.glob("spec/macro_rw/tt*/run.log"))
    if res.returncode != 0 or not logs:
        print(res.stderr, end="", file=sys.stderr)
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
    print(f"\nmacro_rw at tt (schematic, run folder {logs[0].parent}):")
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
