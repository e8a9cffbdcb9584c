"""Records of reported figures that run outside CI, each from the run folders of one `signoff sim` of
its benches at the three corners (a make target): it reads the figures printed in each folder, by
kaumix.post into post.log for a deck, or by the bench's command into command.log, and writes one
markdown table.

  code8          make code8:          convert and p1db at the mid-scale TRIM code 8
  supply_drive   make supply-records: the supply at the specified drive, RF -3 dBm

usage: python3 -m kaumix.record NAME --runs build/NAME/spec --out doc/records/NAME.md [--commit SHA]"""

import argparse
import sys
from pathlib import Path

from . import trim

CORNERS = ("tt", "slow_cold", "fast_hot")
NETLIST = ("the core extracted from its layout, lo_in, biasgen and ifbuf schematic (E)")
# each record: (title, how it was made, what it is, [(bench, figure, label, unit, bar)])
RECORDS = {
    "code8": (
        "The whole macro at TRIM code 8",
        "`make code8`: `signoff sim signoff/kaumix.toml convert_code8 p1db_code8 --corner tt,slow_cold,fast_hot`",
        "Parts ship trimmed, so CI judges convert and p1db at the code that the production trim finds; this "
        "record gives the same decks at the mid-scale code 8 beside them. The bars are those of the trimmed "
        "part's rows, printed for comparison: nothing here gates CI.",
        (("convert_code8", "gain_db", "conversion gain, RF -30 dBm", "dB", ">= 3"),
         ("convert_code8", "icc_ma", "supply current, RF -30 dBm", "mA", "<= 19.5"),
         ("p1db_code8", "op1db_dbm", "output P1dB", "dBm", ">= -3"),
         ("p1db_code8", "gain_db", "small-signal gain of the p1db sweep", "dB", ">= 3"))),
    "supply_drive": (
        "The supply at the specified drive, RF -3 dBm",
        "`make supply-records`: `signoff sim signoff/kaumix.toml convert_carrier --corner tt,slow_cold,fast_hot`",
        "The convert deck at the trimmed code with the reader's carrier at RF -3 dBm available, EN = 1, "
        "TEST = 0: the datasheet's supply figures at that drive. CI holds the supply at -30 dBm (convert) and "
        "at -8 dBm (p1db's step at that power) to the bars printed here; at -3 dBm it is reported only.",
        (("convert_carrier", "icc_ma", "supply current, RF -3 dBm", "mA", "<= 19.5 (at -8 dBm)"),
         ("convert_carrier", "pdc_mw", "supply power, RF -3 dBm", "mW", "-"))),
}


class RecordError(ValueError):
    """A run folder or a figure that the record needs is missing or garbled."""


def read(runs, bench, corner, names):
    folder = Path(runs) / bench / corner
    path = next((folder / log for log in ("post.log", "command.log") if (folder / log).is_file()), None)
    if path is None:
        raise RecordError(f"{folder} has neither post.log nor command.log: run its make target")
    text = path.read_text(errors="replace")
    if "Error" in text:
        raise RecordError(f"{path}: the post failed: {text.strip().splitlines()[-1]}")
    try:
        return trim.read_values(text, names)
    except trim.TrimError as error:
        raise RecordError(f"{path}: {error}") from None


def table(name, runs, commit=None):
    try:
        title, made, what, figures = RECORDS[name]
    except KeyError:
        raise RecordError(f"no record is named {name!r}: {', '.join(RECORDS)}") from None
    values = {}
    for bench in dict.fromkeys(bench for bench, *_ in figures):
        names = [figure for b, figure, *_ in figures if b == bench]
        for corner in CORNERS:
            values[bench, corner] = read(runs, bench, corner, names)
    lines = [f"# {title} (record)", "",
             f"Written by {made}{f' on commit {commit}' if commit else ''} (kaumix/record.py), from {NETLIST}.",
             what, "",
             "| figure | bench | " + " | ".join(CORNERS) + " | unit | bar |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for bench, figure, label, unit, bar in figures:
        cells = " | ".join(f"{values[bench, corner][figure]:.4g}" for corner in CORNERS)
        lines.append(f"| {label} | {bench}.{figure} | {cells} | {unit} | {bar} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaumix.record", description=__doc__)
    parser.add_argument("name")
    parser.add_argument("--runs", required=True, help="the spec folder of the signoff sim run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--commit")
    args = parser.parse_args(argv)
    try:
        text = table(args.name, args.runs, args.commit)
    except RecordError as error:
        print(f"Error: record: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
