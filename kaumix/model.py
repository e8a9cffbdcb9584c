"""The real-number model's bench: block simulations at this corner, the fits of the model's laws to
them (kaumix.fit), the SystemVerilog model (model/*.sv) under Verilator, and the transistors' own
compression (bench/p1db.sp at code 8), all in this run's folder; benches share no results.

Blocks (the cells are signoff's, the core extracted where it is drawn):
  rest  bench/model_rest.sp: the macro at rest; core current and collector level at each TRIM code,
        the LO's gain to the quad bases at 1 GHz.
  held  bench/model_held.sp: the quad held switched; the transconductance at codes
        8 and 15, the collector node, the output's clipping against the collectors' level, and that
        level under stepped RF drive.

usage (signoff's command bench): python3 -m kaumix.model
       python3 -m kaumix.model --dir DIR [--code C] [--pstart P --pstep S --steps N] [--no-transistors]
Figures: the fitted parameters, model_op1db_dbm, op1db_dbm (transistors), op1db_error_db."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import figures, fit, netlist, raw as rawfile, trim, trimmed

ROOT = Path(__file__).resolve().parent.parent
K_B, Q_E = 1.380649e-23, 1.602176634e-19
IF, RF = 100e6, 900e6
LOAD = 400.0
LO_DBM = 0.0
CODES = range(16)
HELD_CM_A = [0.0, 0.5e-3, 1e-3, 1.5e-3, 2e-3, 2.5e-3, 3e-3, 3.5e-3]          # extra common-mode current drawn from the collectors
HELD_SWEEP = (-6e-3, 6e-3, 0.1e-3)           # differential current into the collector node
HELD_STEPS = dict(pstart=-18.0, pstep=1.5, steps=9, step_ns=45.0)
P1DB_STEPS = dict(pstart=-24.0, pstep=2.0, steps=13, step_ns=60.0)    # bench/p1db.sp's steps (the transistors)
# the model's own sweep: the same range in 0.25 dB steps. Its knee is sharper than the transistors':
# read at 2 dB steps, its 1 dB point fell up to 0.74 dB low, an error of the reading, not of the model
MODEL_STEPS = dict(pstart=-24.0, pstep=0.25, steps=97, step_ns=60.0)
PARAMETERS = ["DT", "VT", "I8", "STEP", "VCM8", "RCM", "K", "RE", "TAU_D", "VK", "AK", "DVMAX", "KLO", "R", "TAU_C",
              "ABUF", "VA", "KS", "VFL", "KH", "VH", "P"]
SV = ["kaumix_bias.sv", "kaumix_gm.sv", "kaumix_shift.sv", "kaumix_quad.sv", "kaumix_out.sv", "kaumix.sv",
      "kaumix_tb.sv"]


class ModelError(RuntimeError):
    """A simulation failed, printed no value, or the model did not build or run."""


def emf(dbm):
    """Differential EMF amplitude of a 50 ohm source of this available power, V."""
    return math.sqrt(400.0 * 1e-3 * 10 ** (dbm / 10))


def thermal_voltage(temp_c):
    return K_B * (temp_c + 273.15) / Q_E


def _deck(title, header, cells, body, control):
    return "\n".join([f"* {title}", f".include {header}", f".include {cells}", *body, ".control", *control,
                      ".endc", ".end", ""])


def _body(name):
    lines = trimmed.inline(ROOT / "bench" / name)
    return [line for line in lines[1:] if line.strip().lower() != ".end"]


def quad_paths(cells, body):
    texts = [Path(cells).read_text(), "\n".join(body)]
    quads = [d.path for d in netlist.devices(texts) if d.kind == "hbt" and d.cell == "quad"]
    if len(quads) != 4:
        raise ModelError(f"the rest deck holds {len(quads)} quad HBTs, not 4")
    return quads


def rest_deck(header, cells, vlogic):
    body = _body("model_rest.sp")
    quads = quad_paths(cells, body)
    control = []
    for code in CODES:
        levels = trim.bits_of(code, vlogic)
        control += [f"alter vt{3 - n} dc={level:g}" for n, level in enumerate(levels)]
        control += ["op", f"let icore_c{code} = " + " + ".join(f"@q.{p}.qnpn13g2[ic]" for p in quads),
                    f"let vq_c{code} = (v(xdut.qp) + v(xdut.qn)) / 2", f"print icore_c{code} vq_c{code}"]
    levels = trim.bits_of(8, vlogic)
    control += [f"alter vt{3 - n} dc={level:g}" for n, level in enumerate(levels)]
    control += ["op", "let vlb = (v(xdut.lobp) + v(xdut.lobn)) / 2", "print vlb",
                "ac lin 1 1e9 1e9", "let klo = mag(v(xdut.lobp) - v(xdut.lobn))", "print klo"]
    return _deck("model rest: the macro at rest at each TRIM code", header, cells, body, control)


STEPPED = ("brfs rfs 0 v={sqrt(1e-3*pow(10, (pstart + pstep*max(0, floor(time/tstep) - 1 + min(1, (time - "
           "floor(time/tstep)*tstep)/tramp)))/10)*400)/2*sin(2*3.14159265358979*900e6*time)}")


def held_tran_deck(header, cells, vlb, alob):
    """The held blocks under the stepped RF tone (HELD_STEPS), writing held.raw."""
    s = HELD_STEPS
    body = _body("model_held.sp") + [STEPPED, f".param vlb={vlb:.6g} alob={alob:.6g} pstart={s['pstart']:g} "
                                               f"pstep={s['pstep']:g} tstep={s['step_ns']:g}n"]
    # 20 ps: at 40 ps the run costs no less (the tone's truncation error sets its step) and the fitted
    # VK and TAU_D move by up to 5 % (doc/timestep.md)
    c = [f"tran 20p {s['steps'] * s['step_ns']:g}n 0 20p", "write held.raw v(qp) v(qn)"]
    return _deck("model held: the quad held switched, stepped RF", header, cells, body, c)


def held_deck(header, cells, vlogic, vlb, alob):
    """The held blocks' .op, .ac and .dc runs."""
    body = _body("model_held.sp") + ["vrfs rfs 0 dc 0", f".param vlb={vlb:.6g} alob={alob:.6g}"]
    c = ["op", "let vcm0 = (v(qp) + v(qn)) / 2", "print vcm0",
         "ac lin 1 900e6 900e6", "let g8_re = real(v(qp) - v(qn))", "let g8_im = imag(v(qp) - v(qn))", "print g8_re g8_im"]
    c += [f"alter vt{3 - n} dc={level:g}" for n, level in enumerate(trim.bits_of(15, vlogic))]
    c += ["ac lin 1 900e6 900e6", "let g15_re = real(v(qp) - v(qn))", "let g15_im = imag(v(qp) - v(qn))",
          "print g15_re g15_im"]
    c += [f"alter vt{3 - n} dc={level:g}" for n, level in enumerate(trim.bits_of(8, vlogic))]
    c += ["alter vrfp acmag=0", "alter iinj acmag=1"]
    for tag, f in (("z0", "1e3"), ("z1", "100e6"), ("z9", "900e6")):
        c += [f"ac lin 1 {f} {f}", f"let {tag}_re = real(v(qp) - v(qn))", f"let {tag}_im = imag(v(qp) - v(qn))",
              f"let {tag}o_re = real(v(ifp) - v(ifn))", f"let {tag}o_im = imag(v(ifp) - v(ifn))",
              f"print {tag}_re {tag}_im {tag}o_re {tag}o_im"]
    c += ["alter iinj acmag=0"]
    lo, hi, step = HELD_SWEEP
    for k, cm in enumerate(HELD_CM_A):
        c += [f"alter icmp dc={cm / 2:g}", f"alter icmn dc={cm / 2:g}", "alter iinj dc=0", "op",
              f"let vcm_k{k} = (v(qp) + v(qn)) / 2", f"print vcm_k{k}",
              f"dc iinj {lo:g} {hi:g} {step:g}", f"wrdata held_dc{k}.txt v(ifp,ifn)"]
    return _deck("model held: the quad held switched", header, cells, body, c)


FAILED = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)|Timestep too small|aborted|interrupted|no such vector")


def start(folder, name, text):
    """Starts ngspice on a deck written to folder/name; its output in NAME.log, its messages in NAME.err."""
    path = Path(folder) / name
    path.write_text(text)
    logs = (open(path.with_suffix(".log"), "w"), open(path.with_suffix(".err"), "w"))
    return path, subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=logs[0], stderr=logs[1],
                                  stdin=subprocess.DEVNULL), logs


def finish(path, proc, logs):
    """The output of a finished ngspice run, or an error where it failed or printed an error."""
    proc.wait()
    for log in logs:
        log.close()
    out = path.with_suffix(".log").read_text(errors="replace")
    if proc.returncode != 0 or FAILED.search(out) or FAILED.search(path.with_suffix(".err").read_text(errors="replace")):
        raise ModelError(f"ngspice failed on {path.name}; see {path.with_suffix('.log')} and {path.with_suffix('.err')}")
    return out


def ngspice(folder, name, text):
    return finish(*start(folder, name, text))


def values(log, names):
    try:
        return trim.read_values(log, names)
    except trim.TrimError as error:
        raise ModelError(str(error)) from None


def read_sweep(path):
    """(x, y) of an ngspice wrdata file of one vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path} can't be read: {error}") from None
    if data.shape[1] < 2 or data.shape[0] < 10:
        raise ModelError(f"{path} holds no sweep")
    return data[:, 0], data[:, 1]


def held_steps(raw, steps):
    """For each RF step of the held run: the EMF amplitude, the collectors' level over its last 10 ns,
    and the 900 MHz differential collector voltage there."""
    s = steps
    t = raw["time"]
    out = []
    for k in range(s["steps"]):
        end = (k + 1) * s["step_ns"] * 1e-9
        m = figures.mask(raw, end - 9 / RF, end)
        level = float(np.mean((raw["v(qp)"][m] + raw["v(qn)"][m]) / 2))
        tone = figures.tone_power_dbm(raw, "qp", "qn", RF, end - 9 / RF, end, 1.0, fundamental=RF / 9)
        out.append((emf(s["pstart"] + k * s["pstep"]), level, tone))
    return t, out


def parameters(rest_log, held_log, folder, raw, temp_c):
    """The model's parameters from the two block runs, and notes on each fit."""
    vt = thermal_voltage(temp_c)
    r = values(rest_log, [f"icore_c{c}" for c in CODES] + [f"vq_c{c}" for c in CODES] + ["vlb", "klo"])
    amps = [r[f"icore_c{c}"] for c in CODES]
    levels = [r[f"vq_c{c}"] for c in CODES]
    i8, step, dac_dev = fit.dac(list(CODES), amps)
    slope, _ = fit.line(amps, levels)
    h = values(held_log, ["vcm0", "g8_re", "g8_im", "g15_re", "g15_im", "z0_re", "z0_im", "z0o_re", "z0o_im",
                          "z1_re", "z1_im", "z1o_re", "z1o_im", "z9_re", "z9_im"] + [f"vcm_k{k}" for k in range(len(HELD_CM_A))])
    z0, z1, z9 = (complex(h[f"{t}_re"], h[f"{t}_im"]) for t in ("z0", "z1", "z9"))
    r_c, tau_c = fit.pole(z0, z1, IF)
    abuf = abs(complex(h["z1o_re"], h["z1o_im"]) / z1)
    gm8 = abs(complex(h["g8_re"], h["g8_im"])) / abs(z9)
    gm15 = abs(complex(h["g15_re"], h["g15_im"])) / abs(z9)
    k_gm, r_e = fit.degeneration(gm8, r["icore_c8"] / 2, gm15, r["icore_c15"] / 2, vt)
    # the output's clipping: the rapp law's smoothness from the curve at the collectors' own level; its
    # ceiling at each level from where the curve has compressed 1 dB below the small-signal line
    # (a level so low that its curve is compressed from zero is past the floor: it and those below it
    # are left out, and counted)
    curves = [read_sweep(Path(folder) / f"held_dc{k}.txt") for k in range(len(HELD_CM_A))]
    g0 = h["z0o_re"]           # the output's small-signal transimpedance, from the .ac at 1 kHz
    _, _, p_out, _ = fit.rapp_fit(*curves[0], slope=g0)
    vsats, cms = [], []
    for k, curve in enumerate(curves):
        try:
            vsats.append(fit.rapp_ceiling(fit.compression(*curve, slope=g0), p_out))
        except fit.PastFloor:
            break
        cms.append(h[f"vcm_k{k}"])
    va, ks, vfl, kh, vh = fit.ceiling(cms, vsats)
    t, steps = held_steps(raw, HELD_STEPS)
    a = np.array([s[0] for s in steps])
    drop = h["vcm0"] - np.array([s[1] for s in steps])
    tone = np.array([s[2] for s in steps]) - 20 * np.log10(a)
    linear = np.abs(tone - tone[0]) <= 1.0
    first_bad = int(np.argmin(linear)) if not np.all(linear) else len(linear)
    keep = slice(0, first_bad)
    vk, ak = fit.shift(a[keep], drop[keep], float(drop.max()))
    # the bias loop's lag: the collectors' level over the last step that the gm stage holds linear,
    # averaged over whole RF periods
    k = max(1, first_bad - 1)
    begin = k * HELD_STEPS["step_ns"] * 1e-9
    periods = np.arange(begin, (k + 1) * HELD_STEPS["step_ns"] * 1e-9 - 1 / RF, 1 / RF)
    level = [float(np.mean(((raw["v(qp)"] + raw["v(qn)"]) / 2)[figures.mask(raw, p0, p0 + 1 / RF)])) for p0 in periods]
    # each mean stands at its period's middle; the step's ramp (1 ns) is taken from its middle
    tau_d = fit.settling(periods + 0.5 / RF, level, begin + 0.5e-9)
    p = {"DT": 10e-12, "VT": vt, "I8": i8, "STEP": step, "VCM8": h["vcm0"], "RCM": -slope, "K": k_gm, "RE": r_e,
         "TAU_D": tau_d, "VK": vk, "AK": ak, "DVMAX": float(drop.max()), "KLO": r["klo"], "R": r_c, "TAU_C": tau_c,
         "ABUF": abuf, "VA": va, "KS": ks, "VFL": vfl, "KH": kh, "VH": vh,
         "P": p_out}
    notes = {"dac_departure_pct": dac_dev * 100, "vlb_v": r["vlb"], "gm8_ms": gm8 * 1e3, "gm15_ms": gm15 * 1e3,
             "held_linear_steps": first_bad, "held_levels_used": len(cms)}
    return p, notes


def build(folder, params, tag="model"):
    """The Verilator build of the model and its bench at these parameters; the executable's path."""
    folder = Path(folder)
    if not shutil.which("verilator"):
        raise ModelError("verilator is not installed")
    obj = folder / f"obj_{tag}"
    shutil.rmtree(obj, ignore_errors=True)
    cmd = ["verilator", "--binary", "-j", "1", "--top-module", "kaumix_tb", "-Wno-fatal", "--Mdir", str(obj),
           "-o", "kaumix_tb", *(f"-G{name}={value:.9g}" for name, value in params.items()),
           *(str(ROOT / "model" / name) for name in SV)]
    done = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{tag}_build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (obj / "kaumix_tb").exists():
        raise ModelError(f"verilator failed; see {folder / f'{tag}_build.log'}")
    return obj / "kaumix_tb"


def simulate(exe, code=8, sweep=MODEL_STEPS, log=None):
    """(input powers, output powers, core current in mA) of one run of the built model."""
    args = [f"+pstart={sweep['pstart']:g}", f"+pstep={sweep['pstep']:g}", f"+steps={sweep['steps']}",
            f"+step_ns={sweep['step_ns']:g}", f"+plo={LO_DBM:g}", f"+trim={code}"]
    done = subprocess.run([str(exe), *args], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    if log:
        Path(log).write_text(text)
    if done.returncode != 0:
        raise ModelError(f"the model failed at code {code}" + (f"; see {log}" if log else ""))
    names = [f"step{k}_{q}" for k in range(sweep["steps"]) for q in ("pin_dbm", "pout_dbm")] + ["icore_ma"]
    v = values(text, names)
    return [v[f"step{k}_pin_dbm"] for k in range(sweep["steps"])], [v[f"step{k}_pout_dbm"] for k in range(sweep["steps"])], v["icore_ma"]


def run_model(folder, params, code=8, sweep=MODEL_STEPS, tag="model"):
    """(input powers, output powers, core current in mA) of the Verilator model at these parameters."""
    return simulate(build(folder, params, tag), code, sweep, Path(folder) / f"{tag}_run.log")


def transistors_start(folder, header, cells, code=8):
    """Starts the transistors' compression run (bench/p1db.sp at this code) in folder/transistors."""
    sub = Path(folder) / "transistors"
    sub.mkdir(exist_ok=True)
    return start(sub, "run.sp", trimmed.deck("p1db", header, cells, code))


def transistors_finish(path, proc, log, sweep=P1DB_STEPS):
    finish(path, proc, log)
    raw = rawfile.read(path.parent / "p1db.raw")
    pins, outs = [], []
    for k in range(sweep["steps"]):
        end = (k + 1) * sweep["step_ns"] * 1e-9
        pins.append(sweep["pstart"] + k * sweep["pstep"])
        outs.append(figures.tone_power_dbm(raw, "ifp", "ifn", IF, end - 1 / IF, end, LOAD))
    return pins, outs


def show(name, value):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def blocks(folder, header, cells, vlogic, temp_c):
    """The two block runs and the parameters fitted to them."""
    rest_log = ngspice(folder, "rest.sp", rest_deck(header, cells, vlogic))
    r = values(rest_log, ["vlb", "klo"])
    # the on device's base held at its mean over the half cycle that it conducts: 2/pi of the LO's peak
    alob = r["klo"] * emf(LO_DBM) * 2 / math.pi
    running = start(folder, "held_tran.sp", held_tran_deck(header, cells, r["vlb"], alob))
    try:
        held_log = ngspice(folder, "held.sp", held_deck(header, cells, vlogic, r["vlb"], alob))
    finally:
        finish(*running)
    raw = rawfile.read(Path(folder) / "held.raw")
    return parameters(rest_log, held_log, folder, raw, temp_c)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kaumix.model")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--pstart", type=float, default=MODEL_STEPS["pstart"])
    parser.add_argument("--pstep", type=float, default=MODEL_STEPS["pstep"])
    parser.add_argument("--steps", type=int, default=MODEL_STEPS["steps"])
    parser.add_argument("--no-transistors", action="store_true", help="the model alone (records)")
    args = parser.parse_args(argv)
    env = os.environ
    try:
        header, cells = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vlogic, temp_c = float(env["SIGNOFF_VLOGIC"]), float(env["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"Error: model: {missing} is not set: run it as signoff's command bench")
        return 1
    if not args.dir:
        print("Error: model: no run folder (SIGNOFF_DIR or --dir)")
        return 1
    folder = Path(args.dir)
    sweep = dict(MODEL_STEPS, pstart=args.pstart, pstep=args.pstep, steps=args.steps)
    running = None
    try:
        if not args.no_transistors:
            running = transistors_start(folder, header, cells)
        params, notes = blocks(folder, header, cells, vlogic, temp_c)
        for name, value in params.items():
            show(f"param_{name.lower()}", value)
        for name, value in notes.items():
            show(name, value)
        pins, outs, icore = run_model(folder, params, args.code, sweep)
        for k, (pin, out) in enumerate(zip(pins, outs)):
            show(f"model_step{k}_pout_dbm", out)
        show("model_icore_ma", icore)
        _, model_op, model_gain = figures.p1db(pins, outs)
        show("model_gain_db", model_gain)
        show("model_op1db_dbm", model_op)
        if running:
            tpins, touts = transistors_finish(*running)
            running = None
            _, op, gain = figures.p1db(tpins, touts)
            for k, out in enumerate(touts):
                show(f"step{k}_pout_dbm", out)
            show("gain_db", gain)
            show("op1db_dbm", op)
            show("op1db_error_db", model_op - op)
    except (ModelError, fit.FitError, figures.FigureError, trim.TrimError, netlist.NetlistError, OSError,
            ValueError) as error:
        print(f"Error: model: {error}")
        return 1
    finally:
        if running:
            running[1].kill()
            running[1].wait()
            for log in running[2]:
                log.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
