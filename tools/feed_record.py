#!/usr/bin/env python3
"""The resistive reference's output P1dB against its feed resistor, each point with its small-signal gain
and quiescent core current matched to the active-bias core (the compare bench's two match rows).

For each feed value F (rhigh from VR to each Qgm base in resbias; 0 puts the bases straight on VR) this
writes a resbias with that feed, an AC shunt S (R5, R6) and a sink degeneration D (R7), runs the compare
deck (bench/compare.sp, as signoff runs it: the corner's header from tools/corner.sh, signoff's [spice]
options, networks.inc and the cells in cells.spice) in ngspice, one thread, and reads its figures with
the compare bench's own post command (kaumix.post compare). S is set by secant steps on gain_delta_db,
D on iq_delta_pct, for at most --rounds full runs a point. The built resbias is run once beside them.
Runs go in build/feed_record/CORNER/; the tables are printed in markdown and kept in table.md there.
Exit status 0 when every run simulated and at least one reference matched, so that the row is judged.

usage: tools/feed_record.py [--corner tt] [--feeds 0,300,600,1200] [--jobs 2] [--rounds 4]"""

import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
import types
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kaumix import figures, netlist, post  # noqa: E402
from kaumix import raw as rawfile  # noqa: E402

CELLS = ["gm_stage", "linearizer", "quad", "lo_in", "biasgen", "ifbuf"]
# the kit's resistor cards (resistors_mod.lib): sheet ohm/sq, electrical minus drawn width, rzspec
# (each end is rzspec / w): R = rsh l / (w + dw) + 2 rzspec / w
KIT = {"rhigh": (1360.0, -0.08e-6, 80e-6), "rppd": (260.0, 0.012e-6, 35e-6)}
MIN_L = 0.5e-6  # Rhi.f: shortest salicide block
FEED_W, SHUNT_W, DEGEN_W = 2e-6, 2e-6, 4e-6  # as drawn in resbias
# the row's match limits (signoff/kaumix.limits.toml) and the tighter aim of the tuning
GAIN_LIMIT, IQ_LIMIT, P1DB_BAR = 0.5, 1.0, 2.0
GAIN_AIM, IQ_AIM = 0.1, 0.3
# first-step slopes before a secant exists: gain_delta_db per dB of the reference's input shunt,
# iq_delta_pct per ohm of degeneration (the reference's current rises with R7; 147 to 154 ohm moved it
# by -0.056 % at tt with a 600 ohm feed)
GAIN_SLOPE, IQ_SLOPE = -1.0, -0.01
SHUNT_MIN, SHUNT_MAX, DEGEN_MIN, DEGEN_MAX = 100.0, 20e3, 60.0, 1000.0
# the runs go on 1 ns past the deck's stop, after its last measured window: with a 1200 ohm feed
# ngspice aborted at the stop instant itself (timestep too small at 780 ns)
EXTEND_NS = 1.0


class RunError(RuntimeError):
    """A run gave no usable result: a missing netlist, a deck that ngspice rejects, no raw file."""


def ohms(kind, w, l):
    sheet, dw, rz = KIT[kind]
    return sheet * l / (w + dw) + 2 * rz / w


def resistor_length(kind, w, target):
    """Drawn length of a resistor of drawn width w with that value; below the kit's shortest it fails."""
    sheet, dw, rz = KIT[kind]
    l = (target - 2 * rz / w) * (w + dw) / sheet
    if not l >= MIN_L:
        raise ValueError(f"{kind} of {target:g} ohm at w={w * 1e6:g} um needs l={l * 1e6:.3g} um, under {MIN_L * 1e6:g} um")
    return l


def feed_geometry(target):
    """(w, l) of a feed: the drawn 2 um width, doubled until the length reaches the kit's shortest."""
    w = FEED_W
    for _ in range(4):
        try:
            return w, resistor_length("rhigh", w, target)
        except ValueError:
            w *= 2
    raise ValueError(f"no rhigh of {target:g} ohm up to w={w / 2 * 1e6:g} um")


def parallel(a, b):
    return a * b / (a + b)


def shunt_for(feed, rin):
    """The AC shunt that with the feed (also held at RF by VR's 20 pF) loads each base with rin."""
    if feed <= rin:
        raise ValueError(f"a {feed:g} ohm feed alone loads the base below {rin:.0f} ohm: no shunt can match it")
    return 1 / (1 / rin - 1 / feed)


def _set(line, **values):
    for key, value in values.items():
        line, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value:.5g}", line)
        if count != 1:
            raise RunError(f"no single {key}= in {line!r}")
    return line


def resbias_text(text, feed, shunt, degen):
    """resbias with the feed (None: as built; 0: the bases straight on VR), the shunt and the degeneration."""
    out, seen = [], set()
    for line in text.split("\n"):
        words = line.split()
        name = words[0].upper() if words else ""
        if name in ("XR3", "XR4") and feed is not None:
            if feed == 0:
                line = f"V{name[1:]} {words[1]} {words[2]} 0"
            else:
                w, l = feed_geometry(feed)
                line = _set(line, w=w, l=l)
        elif name in ("XR5", "XR6") and shunt is not None:
            line = _set(line, w=SHUNT_W, l=resistor_length("rppd", SHUNT_W, shunt))
        elif name == "XR7" and degen is not None:
            line = _set(line, w=DEGEN_W, l=resistor_length("rppd", DEGEN_W, degen))
        seen.add(name)
        out.append(line)
    missing = {"XR3", "XR4", "XR5", "XR6", "XR7"} - seen
    if missing or not re.search(r"(?im)^\.subckt\s+resbias\b", text):
        raise RunError(f"the resbias netlist lacks {sorted(missing) or '.subckt resbias'}")
    return "\n".join(out)


def built_values(text):
    """(feed, shunt, degeneration) in ohm of the resbias netlist as built."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].upper() in ("XR3", "XR5", "XR7"):
            kind = words[4].lower()
            size = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0].upper()] = ohms(kind, float(size["w"]), float(size["l"]))
    if len(found) != 3:
        raise RunError("the resbias netlist lacks XR3, XR5 or XR7")
    return found["XR3"], found["XR5"], found["XR7"]


class Setup:
    """Everything a run needs, read once: netlists, deck, header, options, post command."""

    def __init__(self, corner, netlists, out):
        config = tomllib.loads((ROOT / "signoff/kaumix.toml").read_text())
        bench = next((b for b in config.get("bench", []) if b.get("name") == "compare"), None)
        if bench is None or "deck" not in bench or "post" not in bench:
            raise RunError("signoff/kaumix.toml has no compare bench with a deck and a post command")
        self.post = shlex.split(bench["post"])
        if self.post[:4] != ["python3", "-m", "kaumix.post", "compare"]:
            raise RunError(f"the compare bench's post command is not kaumix.post compare: {bench['post']}")
        self.options = config.get("spice", {}).get("options", "")
        self.deck = (ROOT / bench["deck"]).read_text()
        self.networks = (ROOT / "bench/networks.inc").read_text()
        self.header = subprocess.run([str(ROOT / "tools/corner.sh"), corner], capture_output=True, text=True,
                                     check=True).stdout
        self.cells = {}
        for name in CELLS + ["resbias"]:
            path = Path(netlists) / f"{name}.spice"
            if not path.is_file():
                raise RunError(f"{path} is missing: make netlists")
            self.cells[name] = path.read_text()
        self.built = built_values(self.cells["resbias"])
        self.corner, self.out = corner, Path(out)

    def digest(self):
        return {name: hashlib.md5(text.encode()).hexdigest()[:10] for name, text in self.cells.items()}


def write_deck(folder, setup, resbias):
    """run.sp and cells.spice laid out as signoff lays them out, and the one-thread .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("compare.raw", "run.log", "post.log"):
        (folder / old).unlink(missing_ok=True)
    cells = ["* the cells of bench compare"] + [f"* {n}\n{setup.cells[n]}" for n in CELLS] + [f"* resbias\n{resbias}"]
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    deck = [f"* compare at {setup.corner}, resbias as in cells.spice", setup.header.rstrip()]
    if setup.options:
        deck.append(f".option {setup.options}")
    deck.append(".include cells.spice")
    includes = trans = 0
    for line in setup.deck.split("\n")[1:]:
        tran = re.fullmatch(r"(?i)(\s*tran\s+\S+\s+)([\d.]+)n(\s.*)?", line)
        if tran:
            line, trans = f"{tran[1]}{float(tran[2]) + EXTEND_NS:g}n{tran[3] or ''}", trans + 1
        elif re.match(r"(?i)\s*\.include\s+networks\.inc\s*$", line):
            line, includes = setup.networks.rstrip(), includes + 1
        elif re.match(r"(?i)\s*\.(include|lib)\b", line):
            raise RunError(f"the compare deck includes something unknown: {line!r}")
        deck.append(line)
    if includes != 1 or trans != 1:
        raise RunError("the compare deck does not include networks.inc once, or has no single 'tran STEP STOPn'")
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {osdi}/{f}.osdi\n" for f in ("psp103", "r3_cmc", "mosvar")))


def simulate(folder, raw="compare"):
    """ngspice on folder/run.sp; fails on a non-zero exit, an error in the log, or no raw file."""
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = re.search(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|could not find).*$", log)
    if done.returncode or bad or not (folder / f"{raw}.raw").is_file():
        reason = bad[0].strip() if bad else f"exit {done.returncode}, raw file {'there' if (folder / f'{raw}.raw').is_file() else 'missing'}"
        raise RunError(f"ngspice failed in {folder}: {reason}")


def read_figures(folder, setup):
    """The compare figures printed by kaumix.post; on its error, its message and each side's lowest-step gain."""
    done = subprocess.run([sys.executable, *setup.post[1:], "--dir", str(folder)], cwd=ROOT, capture_output=True, text=True)
    (folder / "post.log").write_text(done.stdout + done.stderr)
    values = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
        elif line.strip() and not line.startswith("*") and done.returncode == 0:
            raise RunError(f"kaumix.post printed a line it should not: {line!r}")
    if done.returncode == 0:
        needed = {"op1db_act_dbm", "op1db_res_dbm", "op1db_gain_db", "gain_delta_db", "iq_delta_pct",
                  "gain_act_db", "gain_res_db", "iq_act_ma", "iq_res_ma"}
        if needed - set(values):
            raise RunError(f"kaumix.post compare left out {sorted(needed - set(values))} in {folder}")
        return values
    error = next((l for l in done.stdout.splitlines() if l.startswith("Error")), (done.stdout + done.stderr).strip()[-300:])
    return {"error": error, **lowest_gains(folder, setup)}


def lowest_gains(folder, setup):
    """Each side's gain at the lowest power step (kaumix.post's sweep), for a run whose compare fails."""
    parser = argparse.ArgumentParser()
    for option in ("--start-dbm", "--step-db", "--step-ns", "--load"):
        parser.add_argument(option, type=float)
    parser.add_argument("--steps", type=int)
    known, _ = parser.parse_known_args(setup.post[4:])
    args = types.SimpleNamespace(steps=known.steps, step_ns=known.step_ns, load=known.load or 400.0)
    try:
        raw, _ = post.load(folder, "compare")
        return {f"gain_{side}_db": post.sweep(raw, args, f"ifp_{side}", f"ifn_{side}")[0][0] - known.start_dbm
                for side in ("act", "res")}
    except (figures.FigureError, rawfile.RawError, figures.spectrum.WindowError, netlist.NetlistError) as error:
        return {"sweep_error": str(error)}


def matched(values, gain=GAIN_LIMIT, iq=IQ_LIMIT):
    return "error" not in values and abs(values["gain_delta_db"]) <= gain and abs(values["iq_delta_pct"]) <= iq


def next_values(history, feed):
    """The next (shunt, degeneration): a secant on the last two runs that moved each, or the first-step
    slope; the shunt is stepped as the base's input resistance in dB, which the gain follows."""
    shunt, degen, values = history[-1]
    x = lambda s: 20 * math.log10(parallel(feed, s))  # noqa: E731

    def slope(key, coordinate, default):
        pairs = [(coordinate(history[k - 1]), coordinate(history[k]), history[k - 1][2][key], history[k][2][key])
                 for k in range(len(history) - 1, 0, -1)]
        for c0, c1, y0, y1 in pairs:
            if abs(c1 - c0) > 1e-9:
                s = (y1 - y0) / (c1 - c0)
                # a slope of the wrong sign or a tenth of the expected is noise, not a trend
                if s * default > 0 and abs(s) > abs(default) / 10:
                    return s
                break
        return default

    if abs(values["gain_delta_db"]) > GAIN_AIM:
        step = -values["gain_delta_db"] / slope("gain_delta_db", lambda h: x(h[0]), GAIN_SLOPE)
        shunt = min(SHUNT_MAX, max(SHUNT_MIN, shunt_for(feed, min(0.98 * feed, 10 ** ((x(shunt) + step) / 20)))))
    if abs(values["iq_delta_pct"]) > IQ_AIM:
        degen = min(DEGEN_MAX, max(DEGEN_MIN, degen - values["iq_delta_pct"] / slope("iq_delta_pct", lambda h: h[1], IQ_SLOPE)))
    return shunt, degen


def point(setup, feed, rounds):
    """Runs of one feed: (feed, [(shunt, degen, values)], note). feed None is the built resbias, as it is."""
    built_feed, built_shunt, built_degen = setup.built
    rin = parallel(built_feed, built_shunt)
    folder = setup.out / ("built" if feed is None else f"F{feed:g}")
    history, note = [], ""
    shutil.rmtree(folder, ignore_errors=True)
    if feed is None:
        shunt = degen = None
        rounds = 1
    else:
        degen = built_degen
        try:
            shunt = shunt_for(feed, rin)
        except ValueError as why:
            shunt, rounds = built_shunt, 1
            note = f"not matchable: {why}" + ("; BP and BN are one node, so no differential RF reaches the pair" if feed == 0 else "")
    for k in range(rounds):
        run = folder / f"r{k}"
        try:
            write_deck(run, setup, resbias_text(setup.cells["resbias"], feed, shunt, degen))
            simulate(run)
            values = read_figures(run, setup)
        except (RunError, ValueError) as why:
            history.append((shunt, degen, {"error": f"run failed: {why}", "failed": True}))
            break
        history.append((shunt, degen, values))
        if "error" in values or (abs(values["gain_delta_db"]) <= GAIN_AIM and abs(values["iq_delta_pct"]) <= IQ_AIM):
            break
        if k + 1 < rounds:
            shunt, degen = next_values(history, feed)
    return feed, history, note


def fmt(value, spec):
    return "-" if value is None else format(value, spec)


def tables(setup, results):
    built_feed, built_shunt, built_degen = setup.built
    lines = ["| feed (ohm) | shunt (ohm) | degeneration (ohm) | runs | reference OP1dB (dBm) | active OP1dB (dBm) | "
             "active minus reference (dB) | gain delta (dB) | Iq delta (%) | matched |", "|" + "---|" * 10]
    best = None
    for feed, history, note in results:
        shunt, degen, values = history[-1]
        name = f"{built_feed:.0f} (built)" if feed is None else f"{feed:g}"
        shunt = built_shunt if shunt is None else shunt
        degen = built_degen if degen is None else degen
        if "error" in values:
            gains = (f"reference gain {values['gain_res_db']:.1f} dB against active {values['gain_act_db']:.2f} dB"
                     if "gain_res_db" in values else values.get("sweep_error", ""))
            lines.append(f"| {name} | {shunt:.0f} | {degen:.0f} | {len(history)} | - | - | - | - | - | "
                         f"no: {values['error']}; {gains}{'; ' + note if note else ''} |")
            continue
        ok = matched(values)
        lines.append(f"| {name} | {shunt:.0f} | {degen:.1f} | {len(history)} | {values['op1db_res_dbm']:.2f} | "
                     f"{values['op1db_act_dbm']:.2f} | {values['op1db_gain_db']:+.2f} | {values['gain_delta_db']:+.3f} | "
                     f"{values['iq_delta_pct']:+.2f} | {'yes' if ok else 'no'}{'; ' + note if note else ''} |")
        if ok and (best is None or values["op1db_res_dbm"] > best[1]["op1db_res_dbm"]):
            best = (name, values)
    runs = ["| feed (ohm) | run | shunt (ohm) | degeneration (ohm) | gain delta (dB) | Iq delta (%) | reference OP1dB (dBm) |",
            "|" + "---|" * 7]
    for feed, history, _ in results:
        for k, (shunt, degen, values) in enumerate(history):
            name = f"{built_feed:.0f} (built)" if feed is None else f"{feed:g}"
            v = lambda key, spec: fmt(values.get(key), spec)  # noqa: E731
            runs.append(f"| {name} | r{k} | {fmt(shunt if shunt is not None else built_shunt, '.0f')} | "
                        f"{fmt(degen if degen is not None else built_degen, '.1f')} | {v('gain_delta_db', '+.3f')} | "
                        f"{v('iq_delta_pct', '+.2f')} | {v('op1db_res_dbm', '.2f')} |")
    if best is None:
        verdict = "no reference matched: the row cannot be judged"
    else:
        margin = best[1]["op1db_gain_db"]
        verdict = (f"best matched reference: feed {best[0]} ohm, OP1dB {best[1]['op1db_res_dbm']:.2f} dBm; active "
                   f"{best[1]['op1db_act_dbm']:.2f} dBm; active minus best reference {margin:+.2f} dB against "
                   f"{P1DB_BAR:g} dB: {'met' if margin >= P1DB_BAR else 'missed'}")
    return "\n".join(lines), "\n".join(runs), verdict, best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--feeds", default="0,300,600,1200", help="feed values in ohm, comma separated")
    parser.add_argument("--rounds", type=int, default=4, help="most full runs a feed value")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one thread each")
    parser.add_argument("--netlist", default=str(ROOT / "build/netlist"))
    parser.add_argument("--no-built", action="store_true", help="leave out the built resbias's run")
    args = parser.parse_args(argv)
    feeds = [float(f) for f in args.feeds.split(",")]
    if any(f < 0 for f in feeds) or args.rounds < 1 or not 1 <= args.jobs <= 3:
        parser.error("feeds at 0 ohm or more, one round at least, 1 to 3 jobs")
    setup = Setup(args.corner, args.netlist, ROOT / "build/feed_record" / args.corner)
    points = ([] if args.no_built else [None]) + sorted(feeds, reverse=True)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda f: point(setup, f, args.rounds), points))
    results.sort(key=lambda r: -1 if r[0] is None else r[0])
    table, runs, verdict, best = tables(setup, results)
    feed, shunt, degen = setup.built
    text = "\n".join([
        f"corner {args.corner}, schematic; built resbias: feed {feed:.0f} ohm, shunt {shunt:.0f} ohm, degeneration {degen:.1f} ohm",
        "netlists (md5, first 10): " + ", ".join(f"{k} {v}" for k, v in setup.digest().items()),
        "", table, "", verdict, "", "every run:", "", runs, ""])
    (setup.out / "table.md").write_text(text)
    print(text)
    failed = [f for f, history, _ in results if history[-1][2].get("failed")]
    if failed:
        print(f"feed_record: runs failed at feed {', '.join('built' if f is None else f'{f:g}' for f in failed)}", file=sys.stderr)
    return 0 if best and not failed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"feed_record: {error}", file=sys.stderr)
        sys.exit(1)
