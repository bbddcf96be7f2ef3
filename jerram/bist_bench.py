"""Build and run bist_bench, the self-test controller's Icarus bench around the timed model.

A missed fault counts as a failure unless tests/cases/bist_expected_misses.txt lists it.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SOURCES = ["rtl/jerram_bist.sv", "model/jerram_model.sv", "benches/bist_bench.sv"]
EXPECTED_MISSES = "tests/cases/bist_expected_misses.txt"
BUILDS = {"nominal": [], "slow": ["-DSLOW_ACCESS"]}
SUMMARY = ("bench_failures", "faults_injected", "faults_caught", "faults_missed", "t_access_ns")


class BenchError(Exception):
    pass


def read_expected_misses(path):
    names = []
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            names.append(line)
    return names


def parse_log(text):
    figures = {}
    for match in re.finditer(r"^(\w+) = (-?[0-9.]+)$", text, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    absent = [name for name in SUMMARY if name not in figures]
    if absent:
        raise BenchError("the bench printed no " + ", ".join(absent))
    if figures["faults_injected"] < 1:
        raise BenchError("no fault was injected")
    if figures["faults_caught"] + figures["faults_missed"] != figures["faults_injected"]:
        raise BenchError("caught and missed faults do not add up to those injected")
    missed = re.findall(r"^MISSED (\S+)$", text, re.MULTILINE)
    if len(missed) != figures["faults_missed"]:
        raise BenchError("the list of missed faults does not match their count")
    checks = re.findall(r"^CHECK FAILED: .*$", text, re.MULTILINE)
    return figures, missed, checks


def judge(runs, expected):
    """Failures over all runs: the bench's own, unexpected misses and a wrong list."""
    failures = 0
    notes = []
    missed_anywhere = set()
    for build, (figures, missed, checks) in runs.items():
        failures += int(figures["bench_failures"])
        notes += [f"{build}: {line}" for line in checks]
        for name in missed:
            missed_anywhere.add(name)
            if name in expected:
                notes.append(f"{build}: missed {name} (on the list of expected misses)")
            else:
                failures += 1
                notes.append(f"{build}: missed {name} (not on the list: a failure)")
    for name in expected:
        if name.startswith("stuck"):
            failures += 1
            notes.append(f"list of expected misses holds a stuck-at fault: {name}")
        elif name not in missed_anywhere:
            failures += 1
            notes.append(f"listed as an expected miss but caught or not injected: {name}")
    return failures, notes


def compile_build(build, defines, out):
    binary = out / f"bist_bench_{build}.vvp"
    subprocess.run(["iverilog", "-g2012", *defines, "-o", str(binary), *SOURCES],
                   check=True)
    return binary


def run_shard(binary, shard, shards, log):
    """One simulator over fault numbers shard, shard + shards, ... of the build."""
    result = subprocess.run(["vvp", "-n", str(binary), f"+shard={shard}", f"+shards={shards}"],
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp stopped with code {result.returncode} (see {log})")
    return parse_log(result.stdout)


def run_builds(builds, shards, jobs, out):
    """Every build's fault list split over shards simulators, jobs of them at a time."""
    binaries = {build: compile_build(build, defines, out) for build, defines in builds.items()}
    work = [(build, shard) for build in builds for shard in range(shards)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = pool.map(lambda item: run_shard(binaries[item[0]], item[1], shards,
                                                  out / f"bist_bench_{item[0]}_{item[1]}.log"),
                           work)
        return {f"{build} shard {shard}": result for (build, shard), result in zip(work, results)}


def slowest(runs, build):
    """The longest read access any shard of the build saw."""
    return max(figures["t_access_ns"] for key, (figures, _, _) in runs.items()
               if key.startswith(f"{build} shard "))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="folder for the builds and logs (default $SIGNOFF_DIR)")
    parser.add_argument("--all-word-pairs", action="store_true",
                        help="couple every ordered pair of words, not three aggressors a victim")
    parser.add_argument("--shards", type=int, default=4,
                        help="simulators each build's fault list is split over (default 4)")
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1),
                        help="simulators run at a time (default the smaller of 4 and the cores)")
    args = parser.parse_args(argv)
    builds = dict(BUILDS)
    if args.all_word_pairs:
        builds["nominal"] = builds["nominal"] + ["-DALL_WORD_PAIRS"]
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="bist_bench_"))
    out.mkdir(parents=True, exist_ok=True)

    try:
        expected = read_expected_misses(EXPECTED_MISSES)
        runs = run_builds(builds, args.shards, args.jobs, out)
    except (BenchError, OSError, subprocess.CalledProcessError) as error:
        print(f"bist_bench: {error}", file=sys.stderr)
        return 1

    failures, notes = judge(runs, expected)
    for line in notes:
        print(line)
    print(f"failures = {failures}")
    for name in ("faults_injected", "faults_caught", "faults_missed"):
        print(f"{name} = {int(sum(figures[name] for figures, _, _ in runs.values()))}")
    print(f"t_access_ns = {slowest(runs, 'nominal'):.3f}")
    print(f"t_access_slow_ns = {slowest(runs, 'slow'):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
