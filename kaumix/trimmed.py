"""A bench run at the trimmed code: the production trim search at 27 C on this process and supply
(kaumix.trim), then the bench's deck at the corner's own temperature with that code, then its
figures (kaumix.post). Parts ship trimmed, so gain and compression are judged at the code they
ship with; the same decks at code 8 are reported beside them.

The deck and the post take one RF power: --prf among the post's options, or a row's own prf
($SIGNOFF_PRF), which wins as it does over a deck's own .param, is written into the deck after its
own value and handed to the post.

usage (as signoff's command bench): python3 -m kaumix.trimmed BENCH [kaumix.post options]"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import post, trim

ROOT = Path(__file__).resolve().parent.parent


def inline(path, seen=()):
    """The deck's lines with the project's .include files written out in place (as signoff does)."""
    path = Path(path).resolve()
    if path in seen:
        raise trim.TrimError(f"{path} includes itself")
    out = []
    for line in path.read_text().split("\n"):
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if match:
            name = match[1].strip("\"'")
            target = path.parent / name
            if not target.exists():
                raise trim.TrimError(f"{path} includes {name}, which does not exist (run make netlists)")
            out += inline(target, (*seen, path))
        else:
            out.append(line)
    return out


def rf_power(options, env):
    """(prf in dBm or None, the post's options with that prf): a row's prf ($SIGNOFF_PRF) over --prf."""
    parser = argparse.ArgumentParser(add_help=False, allow_abbrev=False)
    parser.add_argument("--prf")
    known, rest = parser.parse_known_args(options)
    text = env.get("SIGNOFF_PRF", known.prf)
    if text is None:
        return None, list(options)
    try:
        prf = float(text)
    except ValueError:
        prf = math.nan
    if not math.isfinite(prf):
        raise trim.TrimError(f"the RF power {text!r} is not a number of dBm")
    return prf, [*rest, "--prf", f"{prf:g}"]


def deck(bench, header, cells, code, prf=None):
    lines = inline(ROOT / "bench" / f"{bench}.sp")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    if prf is not None and not any(re.match(r"(?i)^\s*\.param\b.*\bprf\s*=", line) for line in body):
        raise trim.TrimError(f"bench/{bench}.sp sets no prf, so the RF power asked for would not reach it")
    power = [] if prf is None else [f".param prf={prf:g}"]
    return "\n".join([lines[0] + f" (trimmed code {code})", f".include {header}", f".include {cells}", *body,
                      f".param code={code}", *power, ".end", ""])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("Error: trimmed: name the bench")
        return 1
    bench, rest = argv[0], argv[1:]
    env = os.environ
    try:
        folder, header, cells = Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vlogic = float(env["SIGNOFF_VLOGIC"])
    except KeyError as missing:
        print(f"Error: trimmed: {missing} is not set: run it as signoff's command bench")
        return 1
    try:
        prf, rest = rf_power(rest, env)
        runner = trim.Runner(folder, header, cells, ROOT / "spice" / "kaumix.spice", ROOT / "bench" / "trim_rig.sp", vlogic)
        code, _ = trim.search(lambda c: runner.point(c, trim.SEARCH_TEMP)[0])
        print(f"search_temp_c = {trim.SEARCH_TEMP:g}")
        print(f"code = {code}")
        if prf is not None:
            print(f"prf_dbm = {prf:g}")
        (folder / "run.sp").write_text(deck(bench, header, cells, code, prf))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        text = done.stdout + done.stderr
        (folder / "run.log").write_text(text)
        if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)|Timestep too small|aborted", text):
            raise trim.TrimError(f"ngspice failed on the {bench} deck; see {folder / 'run.log'}")
        temps = trim.analysis_temperatures(text)
        if temps != [float(env.get("SIGNOFF_TEMP", "nan"))]:
            raise trim.TrimError(f"the {bench} deck ran at {temps} C, not at the corner's {env.get('SIGNOFF_TEMP')} C")
    except (trim.TrimError, OSError) as error:
        print(f"Error: trimmed: {error}")
        return 1
    return post.main([bench, "--dir", str(folder), *rest])


if __name__ == "__main__":
    sys.exit(main())
