"""CPU time of each simulation run of a CI run, from the log that tools/cputime/ngspice appends to: one
line 'USER SYSTEM WALL FOLDER' a simulation, each ngspice invocation that signoff or a command bench
started, after a line 'Command exited with non-zero status N' where ngspice failed.

usage: python3 -m kaumix.cicost LOG [--root CLONE] [--limit 900] > doc/ci_cost.md
A run is one folder spec/BENCH/POINT (a command bench may start several simulations in it, and in its
subfolders); a planted fault's copy is a bench of its own, 'BENCH (fault NAME)'. It prints one
markdown table and exits 1 where a single simulation took more CPU than the limit."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

LIMIT_S = 900.0
_RECORD = re.compile(r"^(\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (\d+(?:\.\d+)?) (/\S*)$")
_STATUS = re.compile(r"^Command (exited with non-zero status \d+|terminated by signal \d+)$")


class CostError(ValueError):
    """The log is missing, empty or holds a line that is no record."""


def read(text):
    """[(cpu seconds, folder, failed)] of each simulation in the log."""
    records, failed = [], False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if _STATUS.match(line):
            failed = True
            continue
        match = _RECORD.match(line)
        if not match:
            raise CostError(f"line {number} is no record: {line[:80]!r}")
        records.append((float(match[1]) + float(match[2]), match[4], failed))
        failed = False
    if not records:
        raise CostError("the log holds no simulation")
    return records


def run_of(folder):
    """(bench, point) of a simulation's folder: the two names after 'spec', else ('-', the folder's tail).
    A planted fault's copy (.../faults/NAME/.../spec/BENCH/POINT) is a bench of its own, 'BENCH (fault NAME)',
    so that it is not added to the run it copies."""
    parts = Path(folder).parts
    if "spec" in parts:
        k = len(parts) - 1 - parts[::-1].index("spec")
        if len(parts) > k + 2:
            bench = parts[k + 1]
            if "faults" in parts[:k]:
                f = parts.index("faults")
                if f + 1 < k:
                    bench = f"{bench} (fault {parts[f + 1]})"
            return bench, parts[k + 2]
    return "-", "/".join(parts[-3:])


def table(records, limit=LIMIT_S):
    """(markdown, the largest single simulation's CPU seconds, its run)."""
    runs = defaultdict(lambda: [0.0, 0, 0.0, 0])
    for cpu, folder, failed in records:
        entry = runs[run_of(folder)]
        entry[0] += cpu
        entry[1] += 1
        entry[2] = max(entry[2], cpu)
        entry[3] += failed
    benches = defaultdict(float)
    for (bench, _), entry in runs.items():
        benches[bench] += entry[0]
    lines = ["| bench | run | simulations | CPU s | largest simulation, CPU s | failed |", "|---|---|---|---|---|---|"]
    for (bench, point), (cpu, count, largest, failed) in sorted(runs.items()):
        lines.append(f"| {bench} | {point} | {count} | {cpu:.0f} | {largest:.0f} | {failed or ''} |")
    lines += ["", "| bench | CPU s |", "|---|---|"]
    lines += [f"| {bench} | {cpu:.0f} |" for bench, cpu in sorted(benches.items(), key=lambda kv: -kv[1])]
    total = sum(benches.values())
    worst_cpu, worst_run = max((entry[2], run) for run, entry in runs.items())
    lines += [f"| all | {total:.0f} |", "",
              f"{len(records)} simulations in {len(runs)} runs, {total:.0f} s of CPU in all; the largest single "
              f"simulation took {worst_cpu:.0f} s ({' '.join(worst_run)}), against {limit:g} s."]
    return "\n".join(lines) + "\n", worst_cpu, worst_run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaumix.cicost", description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--limit", type=float, default=LIMIT_S)
    args = parser.parse_args(argv)
    try:
        text = Path(args.log).read_text()
    except OSError as error:
        print(f"Error: cicost: {error}", file=sys.stderr)
        return 1
    try:
        out, worst, _ = table(read(text), args.limit)
    except CostError as error:
        print(f"Error: cicost: {error}", file=sys.stderr)
        return 1
    print(out, end="")
    return 1 if worst > args.limit else 0


if __name__ == "__main__":
    sys.exit(main())
