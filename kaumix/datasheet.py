"""The macro's datasheet: its plots from the sign-off run's folders, and its electrical-characteristics
table from the run's values.csv.

usage: python3 -m kaumix.datasheet --runs build/signoff/kaumix --extra build/datasheet --out doc
       python3 -m kaumix.datasheet --table [--runs build/signoff/kaumix] [--config signoff/kaumix.toml]

--runs is the folder that 'signoff run signoff/kaumix.toml' leaves (spec/BENCH/CORNER/ and
spec/values.csv); --extra holds the trim-temperature runs, one 'signoff sim ... trim --corner C --at
temp=... --out EXTRA/trim_C' a corner. Each plot is made from what one run printed or wrote (its log or
its raw file), checked against the figures that the run printed itself, and names the bench, the
corners and the netlist (extracted core, schematic or model) in its title, and its run folders
relative to the project's root in its foot line, wrapped inside the figure (a run outside the project
is refused). Any missing or unreadable input is an error: the plots that can be made are made, the
rest are named, and the exit status is 1."""

import argparse
import csv
import dataclasses
import io
import math
import os
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import figures, post, raw as rawfile, spectrum, trim

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")
LOAD_OHMS = 400.0
# The temperatures of the trim-temperature runs (the datasheet's plot d), and the trim bench's nominal.
TRIM_TEMPS = (-40.0, -10.0, 27.0, 55.0, 85.0)
NOMINAL_MA = trim.NOMINAL_A * 1e3
# The model's record of current, gain and compression against code and temperature.
MODEL_HEADER = ["temp_c", "code", "icore_ma", "gain_db", "op1db_dbm"]
MODEL_TEMPS = (-40.0, 27.0, 85.0)
CODES = range(16)
SPECTRUM_PRF_DBM = -30.0
SPECTRUM_TOP_HZ = 3e9
# How far a figure worked out again here may stand from the one that the run printed.
AGREE_DB = 0.01
PNG_MAX_BYTES = 80_000
PNG_SIZE_IN, PNG_DPI = (6.4, 4.0), 100
# The foot line that names a plot's run: its size, and its distance from the figure's edges.
FOOT_PT, FOOT_MARGIN_PX = 6, 6

# The netlist of each bench's figures: E = the whole circuit with the core extracted from its layout
# (lo_in, ifbuf and biasgen as schematics), S = all schematic, M = the real-number model. test_open is
# a deck that instantiates the whole macro, so signoff hands it the extracted core like convert; the
# trim bench's cells are the core's leaves. verify_kinds holds a run's folders to this table.
NETLIST_KIND = {
    "convert": "E", "p1db": "E", "lo_iso": "E", "noise": "E", "vce": "E", "stability": "E", "iip3": "E",
    "convert_code8": "E", "p1db_code8": "E", "convert_carrier": "E",
    "test_open": "E",
    "standby": "E", "wake": "E", "wake_late": "E", "startup": "E",
    "compare": "S", "trim": "S",
    "model": "M",
}
KIND_WORDS = {"E": "extracted core", "S": "schematic", "M": "model"}
# A run folder's cells.spice says so where the core in it was extracted.
EXTRACTED_MARK = "core, extracted by Magic"


class DatasheetError(ValueError):
    """An input of the datasheet is missing, cut short or does not agree with itself."""


# ---------------------------------------------------------------------------------------------------
# Reading the runs

def _text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: {what}")
    return path.read_text(errors="replace")


def _values(text, names, where):
    """{name: value} of the 'name = number' lines of a log, every name present, or an error."""
    if re.search(r"(?m)^Error", text):
        raise DatasheetError(f"{where}: the run printed an error")
    try:
        return trim.read_values(text, names)
    except trim.TrimError as error:
        raise DatasheetError(f"{where}: {error}") from None


def netlist_kind(folder):
    """'E' where the run's cells.spice holds the extracted core, else 'S'."""
    text = _text(Path(folder) / "cells.spice", "the run's netlist is not there")
    return "E" if EXTRACTED_MARK in text else "S"


def _expect_kind(folder, bench):
    found, want = netlist_kind(folder), NETLIST_KIND[bench]
    if found != want:
        raise DatasheetError(f"{folder}: the run's netlist is {KIND_WORDS[found]}, but {bench} is "
                             f"{KIND_WORDS[want]} in the datasheet")


def run_date(path):
    """The 'Date:' line that ngspice writes at the head of a raw file ('' if it has none)."""
    try:
        with open(path, "rb") as handle:
            head = handle.read(4096).decode("latin-1")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    match = re.search(r"(?m)^Date:\s*(.+?)\s*$", head)
    return " ".join(match[1].split()) if match else ""


def run_options(path, bench):
    """The kaumix.post / kaumix.trimmed options of a bench's command line (a signoff '.cmd' file)."""
    text = _text(path, "the run's command line is not there")
    for line in text.splitlines():
        try:
            words = shlex.split(line)
        except ValueError:
            continue
        for word in (w for w in words if "kaumix." in w):
            inner = shlex.split(word) if " " in word else words
            for tool in ("kaumix.post", "kaumix.trimmed"):
                if tool in inner:
                    at = inner.index(tool)
                    if inner[at + 1:at + 2] == [bench]:
                        return inner[at + 2:]
    raise DatasheetError(f"{path}: no 'kaumix.post {bench}' or 'kaumix.trimmed {bench}' command in it")


def deck_code(path):
    """The TRIM code that a deck sets: the last '.param ... code=N' in it (the last .param wins)."""
    found = re.findall(r"(?im)^\s*\.param\b.*?\bcode\s*=\s*(\d+)\b", _text(path, "the run's deck is not there"))
    if not found:
        raise DatasheetError(f"{path}: the deck sets no TRIM code")
    return int(found[-1])


def _steps(options, where):
    parser = argparse.ArgumentParser(add_help=False, exit_on_error=False)
    for name in ("--start-dbm", "--step-db", "--step-ns"):
        parser.add_argument(name, type=float)
    parser.add_argument("--steps", type=int)
    parser.add_argument("--load", type=float, default=LOAD_OHMS)
    try:
        args, _ = parser.parse_known_args(options)
    except (argparse.ArgumentError, ValueError) as error:
        raise DatasheetError(f"{where}: unreadable options {options}: {error}") from None
    missing = [n for n in ("start_dbm", "step_db", "steps", "step_ns") if getattr(args, n) is None]
    if missing:
        raise DatasheetError(f"{where}: the command does not say {', '.join(missing)}")
    return args


@dataclasses.dataclass
class Sweep:
    """A compression sweep: available input powers, output powers in the load, its 1 dB point."""
    label: str
    pin: np.ndarray
    pout: np.ndarray
    ip1db: float
    op1db: float
    gain: float

    @property
    def gains(self):
        return self.pout - self.pin


def _sweep(label, pins, outs):
    try:
        ip, op, gain = figures.p1db(pins, outs)
    except figures.FigureError as error:
        raise DatasheetError(f"{label}: {error}") from None
    return Sweep(label, np.asarray(pins, float), np.asarray(outs, float), ip, op, gain)


def _agree(where, name, mine, printed):
    if not abs(mine - printed) <= AGREE_DB:
        raise DatasheetError(f"{where}: {name} works out at {mine:.4g} here, the run printed {printed:.4g}")


def compression(folder, label=None):
    """(Sweep, trimmed code) of one p1db run folder, from the steps that its command.log printed."""
    folder = Path(folder)
    where = folder / "command.log"
    text = _text(where, "the p1db run did not finish here")
    numbers = sorted({int(k) for k in re.findall(r"(?m)^\s*step(\d+)_pin_dbm\s*=", text)})
    if len(numbers) < 3 or numbers != list(range(len(numbers))):
        raise DatasheetError(f"{where}: steps {numbers} printed, not 0, 1, 2, ... (three at least)")
    names = [f"step{k}_{what}" for k in numbers for what in ("pin_dbm", "pout_dbm")]
    values = _values(text, [*names, "code", "gain_db", "ip1db_dbm", "op1db_dbm"], where)
    pins = [values[f"step{k}_pin_dbm"] for k in numbers]
    outs = [values[f"step{k}_pout_dbm"] for k in numbers]
    sweep = _sweep(label or folder.name, pins, outs)
    for name, mine in (("op1db_dbm", sweep.op1db), ("ip1db_dbm", sweep.ip1db), ("gain_db", sweep.gain)):
        _agree(where, name, mine, values[name])
    _expect_kind(folder, "p1db")
    return sweep, int(values["code"])


def compare_sweeps(folder):
    """{'act': Sweep, 'res': Sweep} of a compare run: each side's per-step output power from
    compare.raw (kaumix.post's own sweep over the last IF period of each step), checked against the
    1 dB points that its post printed."""
    folder = Path(folder)
    args = _steps(run_options(folder / "post.log.cmd", "compare"), folder / "post.log.cmd")
    printed = _values(_text(folder / "post.log", "the compare post did not run here"),
                      ["op1db_act_dbm", "op1db_res_dbm"], folder / "post.log")
    try:
        raw = rawfile.read(folder / "compare.raw")
        pins = post.steps(args)
        found = {}
        for side, label in (("act", "active bias (linearizer)"), ("res", "resistive bias (resbias)")):
            outs, _ = post.sweep(raw, args, f"ifp_{side}", f"ifn_{side}")
            found[side] = _sweep(label, pins, outs)
            _agree(folder / "post.log", f"op1db_{side}_dbm", found[side].op1db, printed[f"op1db_{side}_dbm"])
    except (rawfile.RawError, figures.FigureError, spectrum.WindowError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    _expect_kind(folder, "compare")
    return found


def if_spectrum(folder, periods=2, top_hz=SPECTRUM_TOP_HZ, prf_dbm=SPECTRUM_PRF_DBM):
    """(frequencies, dBm in the load) of the differential IF output of a convert run: every multiple
    of 100 MHz from 100 MHz to top_hz, over the last periods IF periods of the run (as the convert
    post judges it). The run must be at prf_dbm, and its 100 MHz power must be the one it printed."""
    folder = Path(folder)
    options = run_options(folder / "command.log.cmd", "convert")
    parser = argparse.ArgumentParser(add_help=False, exit_on_error=False)
    parser.add_argument("--prf", type=float)
    try:
        prf = parser.parse_known_args(options)[0].prf
    except (argparse.ArgumentError, ValueError) as error:
        raise DatasheetError(f"{folder}: unreadable options {options}: {error}") from None
    if prf is None or prf != prf_dbm:
        raise DatasheetError(f"{folder}: the convert run is at --prf {prf}, not {prf_dbm:g} dBm")
    printed = _values(_text(folder / "command.log", "the convert run did not finish here"), ["pif_dbm"],
                      folder / "command.log")
    try:
        raw = rawfile.read(folder / "convert.raw")
        stop = raw["time"][-1]
        start = stop - periods / post.IF
        count = int(round(top_hz / post.IF))
        freqs = post.IF * np.arange(1, count + 1)
        powers = np.array([figures.tone_power_dbm(raw, "ifp", "ifn", f, start, stop, LOAD_OHMS) for f in freqs])
    except (rawfile.RawError, figures.FigureError, spectrum.WindowError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    _agree(folder / "command.log", "pif_dbm", float(powers[0]), printed["pif_dbm"])
    _expect_kind(folder, "convert")
    return freqs, powers


@dataclasses.dataclass
class TrimCurve:
    corner: str
    code: int
    temps: np.ndarray
    icore_ma: np.ndarray


def trim_temperature(folder, corner, temps=TRIM_TEMPS):
    """TrimCurve of one corner's trim-temperature run ('signoff sim ... trim --corner C --at temp=...
    --out FOLDER'): the trimmed core current at each held temperature. Every temperature asked for
    must be there; the code (searched at 27 C) must be the same in all."""
    base = Path(folder) / "spec" / "trim"
    if not base.is_dir():
        raise DatasheetError(f"{base} is missing: run the trim bench at {corner} into {folder}")
    pattern = re.compile(rf"^{re.escape(corner)}_temp_(-?\d+(?:\.\d+)?)$")
    found = {}
    for run in sorted(base.iterdir()):
        match = pattern.match(run.name)
        if not match:
            continue
        where = run / "command.log"
        values = _values(_text(where, "the trim run did not finish here"),
                         ["search_temp_c", "code", "held_temp_c", "icore_ma"], where)
        temp = float(match[1])
        if values["held_temp_c"] != temp:
            raise DatasheetError(f"{where}: held at {values['held_temp_c']:g} C in a folder for {temp:g} C")
        if values["search_temp_c"] != trim.SEARCH_TEMP:
            raise DatasheetError(f"{where}: searched at {values['search_temp_c']:g} C, not {trim.SEARCH_TEMP:g} C")
        if temp in found:
            raise DatasheetError(f"{base}: two runs at {temp:g} C")
        _expect_kind(run, "trim")
        found[temp] = (int(values["code"]), values["icore_ma"])
    missing = [t for t in temps if t not in found]
    if missing:
        raise DatasheetError(f"{base}: no {corner} run at {', '.join(f'{t:g}' for t in missing)} C")
    codes = {found[t][0] for t in temps}
    if len(codes) != 1:
        raise DatasheetError(f"{base}: the search found codes {sorted(codes)} at 27 C in runs of one corner")
    order = sorted(temps)
    return TrimCurve(corner, codes.pop(), np.array(order), np.array([found[t][1] for t in order]))


def model_code_temp(path):
    """{temperature: {'code', 'icore_ma', 'gain_db', 'op1db_dbm': arrays by code 0..15}} of the model's
    record (lines starting '#' are comments); every temperature of MODEL_TEMPS with every code, once."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the model's record target has not written it")
    lines = [line for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or [w.strip() for w in lines[0].split(",")] != MODEL_HEADER:
        raise DatasheetError(f"{path}: the first line that is not a comment must be {','.join(MODEL_HEADER)}")
    table = {}
    for number, line in enumerate(lines[1:], 2):
        words = [w.strip() for w in line.split(",")]
        try:
            if len(words) != len(MODEL_HEADER):
                raise ValueError(f"{len(words)} fields")
            temp, code, *rest = (float(w) for w in words)
            if not all(math.isfinite(v) for v in (temp, code, *rest)):
                raise ValueError("not a number")
            if code != int(code) or int(code) not in CODES:
                raise ValueError(f"code {words[1]} is not one of 0..15")
        except ValueError as error:
            raise DatasheetError(f"{path}: data line {number} ({line!r}) unreadable: {error}") from None
        key = (temp, int(code))
        if key in table:
            raise DatasheetError(f"{path}: code {int(code)} at {temp:g} C given twice")
        table[key] = rest
    temps = sorted({t for t, _ in table})
    if temps != sorted(MODEL_TEMPS):
        raise DatasheetError(f"{path}: temperatures {temps}, not {list(MODEL_TEMPS)}")
    out = {}
    for temp in temps:
        missing = [c for c in CODES if (temp, c) not in table]
        if missing:
            raise DatasheetError(f"{path}: no line for codes {missing} at {temp:g} C")
        rows = np.array([table[(temp, c)] for c in CODES])
        out[temp] = {"code": np.array(list(CODES)), "icore_ma": rows[:, 0], "gain_db": rows[:, 1],
                     "op1db_dbm": rows[:, 2]}
    return out


# ---------------------------------------------------------------------------------------------------
# The electrical-characteristics table

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values_csv(path, corners=CORNERS):
    """[(row, where, value, unit)] of signoff's values.csv, every line whole and every value a number."""
    text = _text(path, "the sign-off run has not written its values")
    reader = csv.reader(io.StringIO(text))
    try:
        header = next(reader)
    except StopIteration:
        raise DatasheetError(f"{path} is empty") from None
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {header}, not {VALUES_HEADER}")
    out = []
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        try:
            if len(fields) != len(VALUES_HEADER):
                raise ValueError(f"{len(fields)} fields")
            row, where, value, unit, _ = fields
            value = float(value)
            if not row or not math.isfinite(value):
                raise ValueError("no row name or no number")
            if where.split(" ")[0] not in corners:
                raise ValueError(f"'{where}' is at no corner of {list(corners)}")
        except ValueError as error:
            raise DatasheetError(f"{path}: line {number} {fields} unreadable: {error}") from None
        out.append((row, where, value, unit))
    if not out:
        raise DatasheetError(f"{path}: no values")
    return out


def _load_toml(path, seen=()):
    path = Path(path)
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    try:
        data = tomllib.loads(_text(path, "the sign-off configuration is not there"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = data.get("include", [])
    parts = []
    for name in [included] if isinstance(included, str) else included:
        target = Path(name) if Path(name).is_absolute() else ROOT / name
        parts += _load_toml(target, (*seen, path))
    return parts + [data]


def spec_rows(config):
    """The [[spec]] rows of a signoff configuration and the files it includes, included ones first."""
    rows, names = [], set()
    for data in _load_toml(config):
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise DatasheetError(f"{config}: a [[spec]] without name or figure: {spec}")
            if spec["name"] in names:
                raise DatasheetError(f"{config}: row {spec['name']} twice")
            names.add(spec["name"])
            rows.append(spec)
    if not rows:
        raise DatasheetError(f"{config}: no [[spec]] rows")
    return rows


def _number(value):
    text = f"{value:.0f}" if 1e3 <= abs(value) < 1e6 else f"{value:.3g}"
    return "0" if text in ("-0", "0") else text


def _span(values):
    low, high = min(values), max(values)
    return _number(low) if _number(low) == _number(high) else f"{_number(low)} to {_number(high)}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{_number(low)} to {_number(high)}"
    elif low is not None:
        text = f">= {_number(low)}"
    elif high is not None:
        text = f"<= {_number(high)}"
    else:
        text = "reported"
    return text + (" (stretch)" if spec.get("stretch") else "")


def conditions(wheres, corners=CORNERS):
    """Words for the conditions of a row's values beyond their corner: the corners it is judged at where
    not all, the values of each swept key, the number of mismatch samples."""
    seen_corners, keys, samples = [], {}, set()
    for where in wheres:
        words = where.split(" ")
        if words[0] not in seen_corners:
            seen_corners.append(words[0])
        k = 1
        while k < len(words):
            if words[k] == "sample" and k + 1 < len(words):
                samples.add(words[k + 1])
                k += 2
                continue
            key, _, value = words[k].partition("=")
            if not value:
                raise DatasheetError(f"'{where}': cannot read '{words[k]}'")
            try:
                value = _number(float(value))
            except ValueError:
                pass
            keys.setdefault(key, [])
            if value not in keys[key]:
                keys[key].append(value)
            k += 1
    parts = []
    if [c for c in corners if c in seen_corners] != list(corners):
        parts.append(", ".join(seen_corners) + " only")
    parts += [f"{key}={'/'.join(values)}" for key, values in keys.items()]
    if samples:
        parts.append(f"{len(samples)} mismatch samples")
    return "; ".join(parts) or "-"


def verify_kinds(runs, benches):
    """Each bench's run folders (RUNS/spec/BENCH/*/cells.spice) hold the netlist that NETLIST_KIND
    gives it: the extracted core for E, none for S. M (a model) has no such netlist to read and is
    not looked at. A bench with no run folder fails."""
    for bench in sorted(set(benches)):
        want = NETLIST_KIND.get(bench)
        if want is None:
            raise DatasheetError(f"bench {bench} has no netlist kind in NETLIST_KIND")
        if want == "M":
            continue
        folders = sorted(p.parent for p in (Path(runs) / "spec" / bench).glob("*/cells.spice"))
        if not folders:
            raise DatasheetError(f"{Path(runs) / 'spec' / bench}: no run folder with its cells.spice")
        for folder in folders:
            _expect_kind(folder, bench)


def table(values, specs, corners=CORNERS):
    """The electrical-characteristics table in markdown: each row's minimum, typical (tt) and maximum
    over every corner, sweep point and sample that the run judged."""
    by_row = {}
    for row, where, value, unit in values:
        by_row.setdefault(row, []).append((where, value, unit))
    known = {spec["name"] for spec in specs}
    stray = [row for row in by_row if row not in known]
    if stray:
        raise DatasheetError(f"values for rows that the configuration does not hold: {', '.join(stray)}")
    lines = ["| parameter | row | min | typ (tt) | max | unit | conditions | bench | netlist | limit |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        name, figure = spec["name"], spec["figure"]
        bench = figure.split(".")[0]
        if bench not in NETLIST_KIND:
            raise DatasheetError(f"row {name}: bench {bench} has no netlist kind in NETLIST_KIND")
        about = spec.get("about", name).replace("|", "/")
        entries = by_row.get(name)
        unit = spec.get("unit", "")
        if not entries:
            cells = ["not measured", "-", "-", unit, "-"]
        else:
            units = {u for _, _, u in entries}
            if len(units) != 1 or (unit and units != {unit}):
                raise DatasheetError(f"row {name}: units {sorted(units)} in the values, {unit!r} in the configuration")
            unit = units.pop()
            all_values = [v for _, v, _ in entries]
            typical = [v for w, v, _ in entries if w.split(" ")[0] == "tt"]
            cells = [_number(min(all_values)), _span(typical) if typical else "-", _number(max(all_values)), unit,
                     conditions([w for w, _, _ in entries], corners)]
        lines.append(f"| {about} | {name} | {cells[0]} | {cells[1]} | {cells[2]} | {cells[3]} | {cells[4]} "
                     f"| {bench} | {NETLIST_KIND[bench]} | {limit_text(spec)} |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------------
# Plots (matplotlib only here, with the Agg backend)

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _figure(plt, columns=1):
    fig, axes = plt.subplots(1, columns, figsize=PNG_SIZE_IN, dpi=PNG_DPI)
    return fig, axes


def _save(fig, plt, path, title, foot):
    fig.suptitle(title, fontsize=9)
    renderer = fig.canvas.get_renderer()
    text = place_foot(fig, foot, renderer)
    bottom = (text.get_window_extent(renderer).y1 + FOOT_MARGIN_PX) / fig.bbox.height
    fig.tight_layout(rect=(0, bottom, 1, 0.93))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=PNG_DPI)
    try:
        foot_fits(fig, text, fig.canvas.get_renderer())
    finally:
        plt.close(fig)
    size = path.stat().st_size
    if size > PNG_MAX_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PNG_MAX_BYTES}")
    return path


def wrap_to(text, width, measure):
    """Lines of text no wider than width by measure(line), broken at spaces; a word wider than a line
    alone fills the line it starts on and is broken after its last '/' or ',' that fits (else at a
    character)."""
    lines, line = [], ""
    for word in text.split():
        while word:
            lead = f"{line} " if line else ""
            if measure(lead + word) <= width:
                line, word = lead + word, ""
                continue
            if line and measure(word) <= width:
                lines.append(line)
                line = ""
                continue
            fits, over = 0, len(word)
            while over - fits > 1:
                half = (fits + over) // 2
                fits, over = (half, over) if measure(lead + word[:half]) <= width else (fits, half)
            if not fits and line:
                lines.append(line)
                line = ""
                continue
            breaks = [k for k in range(1, fits + 1) if word[k - 1] in "/,"]
            cut = breaks[-1] if breaks else max(fits, 1)
            lines.append(lead + word[:cut])
            line, word = "", word[cut:]
    if line:
        lines.append(line)
    return lines


def place_foot(fig, foot, renderer):
    """The foot line at the figure's lower left, wrapped to the figure's width inside FOOT_MARGIN_PX."""
    width = fig.bbox.width - 2 * FOOT_MARGIN_PX
    text = fig.text(FOOT_MARGIN_PX / fig.bbox.width, FOOT_MARGIN_PX / fig.bbox.height, "", fontsize=FOOT_PT,
                    color="0.3", ha="left", va="bottom", parse_math=False)

    def measure(line):
        text.set_text(line)
        return text.get_window_extent(renderer).width

    text.set_text("\n".join(wrap_to(foot, width, measure)))
    return text


def foot_fits(fig, text, renderer):
    """Fails where the drawn foot line leaves the figure or runs into an axis and its labels."""
    box, page = text.get_window_extent(renderer), fig.bbox
    if box.x0 < page.x0 or box.y0 < page.y0 or box.x1 > page.x1 or box.y1 > page.y1:
        raise DatasheetError(f"the foot line ({box.x0:.0f} to {box.x1:.0f} by {box.y0:.0f} to {box.y1:.0f} px) "
                             f"leaves the {page.width:.0f} x {page.height:.0f} px figure")
    for axis in fig.axes:
        if axis.get_tightbbox(renderer).y0 < box.y1:
            raise DatasheetError("the foot line runs into an axis' labels")


def plot_compression(sweeps, path, foot):
    """Output power and gain against available input power, one curve a corner, each 1 dB point marked.
    sweeps: [(Sweep, code)]."""
    plt = _pyplot()
    fig, (left, right) = _figure(plt, 2)
    for sweep, code in sweeps:
        line, = left.plot(sweep.pin, sweep.pout, marker=".", label=f"{sweep.label}, code {code}: OP1dB {sweep.op1db:.2f} dBm")
        left.plot([sweep.ip1db], [sweep.op1db], marker="o", mfc="none", ms=8, color=line.get_color())
        right.plot(sweep.pin, sweep.gains, marker=".", color=line.get_color())
        right.plot([sweep.ip1db], [sweep.gain - 1], marker="o", mfc="none", ms=8, color=line.get_color())
    left.set_xlabel("available input power, dBm")
    left.set_ylabel("IF output power in 400 ohm, dBm")
    right.set_xlabel("available input power, dBm")
    right.set_ylabel("conversion gain, dB")
    left.legend(fontsize=6, loc="lower right")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    return _save(fig, plt, path, "Compression at the trimmed code: p1db bench, extracted core (lo_in, ifbuf, biasgen\n"
                 "schematic), RF 900 MHz stepped, LO 0 dBm; o = output 1 dB point", foot)


def plot_compare(sweeps, code, path, foot):
    """Output power against input power of the two sides of the compare bench, both 1 dB points marked."""
    plt = _pyplot()
    fig, axis = _figure(plt)
    for side in ("act", "res"):
        sweep = sweeps[side]
        line, = axis.plot(sweep.pin, sweep.pout, marker=".", label=f"{sweep.label}: OP1dB {sweep.op1db:.2f} dBm")
        axis.plot([sweep.ip1db], [sweep.op1db], marker="o", mfc="none", ms=9, color=line.get_color())
    axis.set_xlabel("available input power, dBm")
    axis.set_ylabel("IF output power in 400 ohm, dBm")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    gap = sweeps["act"].op1db - sweeps["res"].op1db
    return _save(fig, plt, path, f"Active against resistive bias: compare bench, tt, schematic, code {code}\n"
                 f"output P1dB {gap:+.2f} dB; o = output 1 dB point", foot)


def plot_trim_code(model, path, foot):
    """Output P1dB and core current against TRIM code at each temperature of the model's record."""
    plt = _pyplot()
    fig, (left, right) = _figure(plt, 2)
    for temp in sorted(model):
        rows = model[temp]
        left.plot(rows["code"], rows["op1db_dbm"], marker=".", label=f"{temp:g} C")
        right.plot(rows["code"], rows["icore_ma"], marker=".", label=f"{temp:g} C")
    left.set_ylabel("output P1dB, dBm")
    right.set_ylabel("core current, mA")
    for axis in (left, right):
        axis.set_xlabel("TRIM code")
        axis.set_xticks(list(range(0, 16, 3)))
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    return _save(fig, plt, path, "Output P1dB and core current against TRIM code:\nreal-number model (the model's record)", foot)


def plot_trim_temp(curves, path, foot):
    """Trimmed core current against temperature, one curve a corner, with the 4.0 mA target and +-5 %."""
    plt = _pyplot()
    fig, axis = _figure(plt)
    for curve in curves:
        axis.plot(curve.temps, curve.icore_ma, marker="o", label=f"{curve.corner} (code {curve.code})")
    for level, style in ((NOMINAL_MA, "-"), (NOMINAL_MA * 1.05, "--"), (NOMINAL_MA * 0.95, "--")):
        axis.axhline(level, color="0.5", lw=0.8, ls=style)
    axis.set_xlabel("temperature, C")
    axis.set_ylabel("core current, mA")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    return _save(fig, plt, path, "Trimmed core current, code searched at 27 C and held: trim bench, schematic\n"
                 "lines: 4.0 mA and +-5 %", foot)


def plot_spectrum(freqs, powers, path, foot, floor_dbm=-140.0):
    """The IF output's tones, dBm in the load, as stems from a floor."""
    plt = _pyplot()
    fig, axis = _figure(plt)
    shown = np.maximum(powers, floor_dbm)
    axis.vlines(freqs / 1e9, floor_dbm, shown, lw=2)
    axis.plot(freqs / 1e9, shown, ".", ms=4)
    for freq, name in ((100e6, "IF"), (900e6, "RF"), (1e9, "LO"), (1.9e9, "RF+LO"), (2e9, "2LO")):
        k = int(round(freq / post.IF)) - 1
        if 0 <= k < len(powers):
            axis.annotate(f"{name} {powers[k]:.1f}", (freq / 1e9, shown[k]), textcoords="offset points",
                          xytext=(3, 3), ha="left", fontsize=6)
    axis.set_xlim(-0.05, SPECTRUM_TOP_HZ / 1e9 + 0.05)
    axis.set_ylim(floor_dbm, max(0.0, float(np.max(shown)) + 10))
    axis.set_xlabel("frequency, GHz (tones at multiples of 100 MHz; DC left out)")
    axis.set_ylabel("power in 400 ohm differential, dBm")
    axis.grid(alpha=0.3)
    return _save(fig, plt, path, "IF output spectrum, RF 900 MHz -30 dBm, LO 1 GHz 0 dBm, last two IF periods:\n"
                 "convert bench, tt, extracted core (lo_in, ifbuf, biasgen schematic), trimmed code", foot)


# ---------------------------------------------------------------------------------------------------

def project_path(path, root=ROOT):
    """path as a plot names it: relative to the project's root (a plot names no folder of one machine).
    A path outside the project is refused."""
    path = Path(path)
    full = path if path.is_absolute() else Path.cwd() / path
    root = Path(root)
    for mine, base in ((Path(os.path.normpath(full)), Path(os.path.normpath(root.absolute()))),
                       (full.resolve(), root.resolve())):
        try:
            return mine.relative_to(base).as_posix()
        except ValueError:
            continue
    raise DatasheetError(f"{path} is outside the project ({root}): a plot names its run relative to the "
                         "project's root")


def _foot(folders, raw_name=None, root=ROOT):
    """The foot line of a plot: the run folders it was made from, relative to the project's root (and
    the dates in their raw files)."""
    names = [Path(project_path(f, root)) for f in folders]
    parents = {n.parent for n in names}
    if len(names) > 1 and len(parents) == 1:
        where = f"{parents.pop().as_posix()}/{{{','.join(n.name for n in names)}}}"
    else:
        where = ", ".join(n.as_posix() for n in names)
    dates = []
    for folder in folders if raw_name else []:
        date = re.sub(r"^[A-Z][a-z]{2} ", "", run_date(Path(folder) / raw_name))
        if date and date not in dates:
            dates.append(date)
    return "run: " + where + (f" (ngspice {'; '.join(dates)})" if dates else "")


def make_compression(runs, out):
    folders = [Path(runs) / "spec" / "p1db" / c for c in CORNERS]
    sweeps = [compression(f, c) for f, c in zip(folders, CORNERS)]
    return plot_compression(sweeps, Path(out) / "ds_compression.png", _foot(folders, "p1db.raw"))


def make_compare(runs, out):
    folder = Path(runs) / "spec" / "compare" / "tt"
    return plot_compare(compare_sweeps(folder), deck_code(folder / "run.sp"), Path(out) / "ds_compare.png",
                        _foot([folder], "compare.raw"))


def make_trim_code(model_csv, out):
    model = model_code_temp(model_csv)
    comments = [line.lstrip("# ").strip() for line in Path(model_csv).read_text(errors="replace").splitlines()
                if line.startswith("#") and line.lstrip("# ").strip()]
    foot = f"record: {project_path(model_csv)}" + (f" ({comments[0]})" if comments else "")
    return plot_trim_code(model, Path(out) / "ds_trim_code.png", foot)


def make_trim_temp(extra, out):
    folders = [Path(extra) / f"trim_{c}" for c in CORNERS]
    curves = [trim_temperature(f, c) for f, c in zip(folders, CORNERS)]
    return plot_trim_temp(curves, Path(out) / "ds_trim_temp.png", _foot(folders))


def make_spectrum(runs, out):
    folder = Path(runs) / "spec" / "convert" / "tt"
    freqs, powers = if_spectrum(folder)
    return plot_spectrum(freqs, powers, Path(out) / "ds_if_spectrum.png", _foot([folder], "convert.raw"))


PLOTS = {"compression": lambda a: make_compression(a.runs, a.out), "compare": lambda a: make_compare(a.runs, a.out),
         "trim_code": lambda a: make_trim_code(a.model_csv, a.out), "trim_temp": lambda a: make_trim_temp(a.extra, a.out),
         "if_spectrum": lambda a: make_spectrum(a.runs, a.out)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaumix.datasheet", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--runs", default="build/signoff/kaumix", help="the sign-off run's folder")
    parser.add_argument("--extra", default="build/datasheet", help="the trim-temperature runs' folder")
    parser.add_argument("--out", default="doc", help="where the PNGs go")
    parser.add_argument("--model-csv", default="doc/records/model_code_temp.csv")
    parser.add_argument("--config", default="signoff/kaumix.toml", help="the configuration whose rows the table holds")
    parser.add_argument("--table", action="store_true", help="print the electrical-characteristics table and stop")
    parser.add_argument("--plot", action="append", choices=sorted(PLOTS), help="only these plots (default: all)")
    args = parser.parse_args(argv)
    if args.table:
        try:
            values = read_values_csv(Path(args.runs) / "spec" / "values.csv")
            specs = spec_rows(args.config)
            text = table(values, specs)
            measured = {row for row, _, _, _ in values}
            verify_kinds(args.runs, [s["figure"].split(".")[0] for s in specs if s["name"] in measured])
            sys.stdout.write(text)
        except DatasheetError as error:
            print(f"Error: datasheet: {error}", file=sys.stderr)
            return 1
        return 0
    failed = []
    for name in args.plot or list(PLOTS):
        try:
            print(f"wrote {PLOTS[name](args)}")
        except DatasheetError as error:
            print(f"Error: datasheet: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"Error: datasheet: not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
