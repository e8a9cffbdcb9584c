"""Production trim of the core current: a binary search of TRIM[3:0] on the SENSE voltage.

With TEST = 1 the macro sources I_core/200 out of SENSE into the tester's 25.0 kohm, so 4.0 mA
reads 0.500 V. The search sets the bits from the top down, keeping a bit where the sense voltage
stays at or below the target, and then takes the code or the next one, whichever reads nearer.

As a command bench (python3 -m kaumix.trim), it runs the search at 27 C at signoff's process and
supply, holds the code at the corner's temperature, and prints the true core current (the current
in the quad's loads) against 4.0 mA."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import netlist

BITS = 4
TARGET_V = 0.500
NOMINAL_A = 4.0e-3
SEARCH_TEMP = 27.0

_VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_TEMP = re.compile(r"Doing analysis at TEMP = ([-+\d.eE]+)")


class TrimError(RuntimeError):
    """ngspice failed, printed no value, or the sense voltage does not rise with the code."""


def read_values(text, names):
    """{name: value} of ngspice 'print' lines 'name = number' for each wanted name (case-insensitive)."""
    found = {}
    for line in text.split("\n"):
        match = _VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise TrimError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def analysis_temperatures(text):
    return sorted({float(value) for value in _TEMP.findall(text)})


def search(measure, target=TARGET_V, bits=BITS):
    """(code, {code: volts}) of the binary search; measure(code) gives the sense voltage."""
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = measure(code)
        return readings[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if read(trial) <= target:
            code = trial
    top = (1 << bits) - 1
    below, above = (code, code + 1) if code < top else (code - 1, code)
    low, high = read(below), read(above)
    if not low < high:
        raise TrimError(f"the sense voltage does not rise with the code: {low:.4f} V at {below}, {high:.4f} V at {above}")
    if code < top and low <= target and high - target < target - low:
        code += 1
    return code, readings


def bits_of(code, vlogic, bits=BITS):
    """The TRIM pin levels, TRIM3 first: vlogic for a 1."""
    if not 0 <= code < 1 << bits:
        raise ValueError(f"code {code} is outside 0..{(1 << bits) - 1}")
    return [vlogic if code >> bit & 1 else 0.0 for bit in reversed(range(bits))]


def deck(header, cells, top, rig, code, vlogic, temp, quad_paths):
    """An ngspice deck: one .op of the macro in the trim rig at this code and temperature.

    The rig (bench/trim_rig.sp) uses the networks of bench/networks.inc, beside it."""
    levels = bits_of(code, vlogic)
    saves = " ".join(f"@q.{path}.qnpn13g2[ic]" for path in quad_paths)
    return "\n".join([
        f"* trim point: code {code} at {temp:g} C",
        f".include {header}",
        f".temp {temp:g}",
        f".include {cells}",
        f".include {top}",
        f".include {Path(rig).parent / 'networks.inc'}",
        f".include {rig}",
        *(f".param trim{3 - n}={level:g}" for n, level in enumerate(levels)),
        ".control",
        "op",
        "print v(sense)",
        *(f"print {one}" for one in saves.split()),
        ".endc",
        ".end", ""])


def _top_texts(top):
    """The top level and the hierarchical netlists that it .includes (relative to its folder)."""
    text = top.read_text()
    found = [text]
    for name in re.findall(r"(?im)^\.include\s+(\S+)", text):
        path = top.parent / name
        if not path.exists():
            raise TrimError(f"{top} includes {name}, which does not exist (run make netlists)")
        found.append(path.read_text())
    return found


class Runner:
    """Runs the trim rig in ngspice in one folder, one deck a point."""

    def __init__(self, folder, header, cells, top, rig, vlogic):
        self.folder, self.header, self.cells, self.top, self.rig, self.vlogic = Path(folder), header, cells, top, rig, vlogic
        texts = [Path(cells).read_text(), *_top_texts(Path(top)), Path(rig).parent.joinpath("networks.inc").read_text(),
                 Path(rig).read_text()]
        self.quads = [d.path for d in netlist.devices(texts) if d.kind == "hbt" and d.cell == "quad"]
        if len(self.quads) != 4:
            raise TrimError(f"the rig holds {len(self.quads)} quad HBTs, not 4")
        self.count = 0

    def point(self, code, temp):
        """(V(SENSE), true core current, temperature ngspice ran at) at a code."""
        self.count += 1
        path = self.folder / f"trim{self.count:02d}_code{code}_{temp:g}C.sp"
        path.write_text(deck(self.header, self.cells, self.top, self.rig, code, self.vlogic, temp, self.quads))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
        text = done.stdout + done.stderr
        path.with_suffix(".log").write_text(text)
        if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)|Timestep too small|aborted", text):
            raise TrimError(f"ngspice failed on {path.name}; see {path.with_suffix('.log')}")
        names = ["v(sense)", *(f"@q.{p}.qnpn13g2[ic]" for p in self.quads)]
        values = read_values(text, names)
        temps = analysis_temperatures(text)
        if temps != [temp]:
            raise TrimError(f"{path.name} ran at {temps} C, not {temp:g} C")
        return values["v(sense)"], sum(values[name] for name in names[1:]), temps[0]


def main():
    env = os.environ
    try:
        folder, header, cells = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        temp, vlogic = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VLOGIC"])
    except KeyError as missing:
        print(f"Error: trim: {missing} is not set: run it as signoff's command bench")
        return 1
    root = Path(__file__).resolve().parent.parent
    try:
        runner = Runner(folder, header, cells, root / "spice" / "kaumix.spice", root / "bench" / "trim_rig.sp", vlogic)
        code, readings = search(lambda c: runner.point(c, SEARCH_TEMP)[0])
        _, _, ran = runner.point(code, SEARCH_TEMP)
        print(f"search_temp_c = {ran:g}")
        print(f"code = {code}")
        print(f"sense_at_code_v = {readings[code]:.6g}")
        _, held, ran_held = runner.point(code, temp)
        _, untrimmed, _ = runner.point(8, temp)
        print(f"held_temp_c = {ran_held:g}")
        print(f"icore_ma = {held * 1e3:.6g}")
        print(f"icore_error_pct = {(held / NOMINAL_A - 1) * 100:.6g}")
        print(f"icore_untrimmed_error_pct = {(untrimmed / NOMINAL_A - 1) * 100:.6g}")
    except (TrimError, netlist.NetlistError, OSError) as error:
        print(f"Error: trim: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
