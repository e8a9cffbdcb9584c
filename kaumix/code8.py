"""The code-8 record (make code8): conversion gain and output P1dB of the whole macro at the mid-scale
TRIM code 8, beside the trimmed part's rows that CI judges. It reads the figures that kaumix.post
printed in each run folder of `signoff sim signoff/kaumix.toml convert_code8 p1db_code8` and writes
one markdown table.

usage: python3 -m kaumix.code8 --runs build/code8/spec --out doc/records/code8.md [--commit SHA]"""

import argparse
import sys
from pathlib import Path

from . import trim

CORNERS = ("tt", "slow_cold", "fast_hot")
# (bench, figure, label, unit, bar): the bar is the stretch bar of the trimmed part's own row
FIGURES = (("convert_code8", "gain_db", "conversion gain, RF -30 dBm", "dB", ">= 3"),
           ("convert_code8", "icc_ma", "supply current, RF -30 dBm", "mA", "<= 19.5"),
           ("p1db_code8", "op1db_dbm", "output P1dB", "dBm", ">= -3"),
           ("p1db_code8", "gain_db", "small-signal gain of the p1db sweep", "dB", ">= 3"))


class Code8Error(ValueError):
    """A run folder or a figure that the record needs is missing or garbled."""


def read(runs, bench, corner, names):
    path = Path(runs) / bench / corner / "post.log"
    try:
        text = path.read_text(errors="replace")
    except OSError:
        raise Code8Error(f"{path} is missing: run make code8") from None
    if "Error" in text:
        raise Code8Error(f"{path}: the post failed: {text.strip().splitlines()[-1]}")
    try:
        return trim.read_values(text, names)
    except trim.TrimError as error:
        raise Code8Error(f"{path}: {error}") from None


def table(runs, commit=None):
    values = {}
    for bench in dict.fromkeys(bench for bench, *_ in FIGURES):
        names = [name for b, name, *_ in FIGURES if b == bench]
        for corner in CORNERS:
            values[bench, corner] = read(runs, bench, corner, names)
    made = f" on commit {commit}" if commit else ""
    lines = ["# The whole macro at TRIM code 8 (record)", "",
             f"Written by `make code8` (kaumix/code8.py) from `signoff sim signoff/kaumix.toml convert_code8 p1db_code8",
             f"--corner tt,slow_cold,fast_hot`{made}: the core extracted from its layout, lo_in, biasgen and ifbuf",
             "schematic (E). Parts ship trimmed, so CI judges convert and p1db at the code that the production trim",
             "finds; this record gives the same decks at the mid-scale code 8 beside them. The bars are those of the",
             "trimmed part's rows, printed for comparison: nothing here gates CI.", "",
             "| figure | bench | " + " | ".join(CORNERS) + " | unit | bar |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for bench, name, label, unit, bar in FIGURES:
        cells = " | ".join(f"{values[bench, corner][name]:.3g}" for corner in CORNERS)
        lines.append(f"| {label} | {bench}.{name} | {cells} | {unit} | {bar} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaumix.code8", description=__doc__)
    parser.add_argument("--runs", required=True, help="the spec folder of the signoff sim run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--commit")
    args = parser.parse_args(argv)
    try:
        text = table(args.runs, args.commit)
    except Code8Error as error:
        print(f"Error: code8: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
