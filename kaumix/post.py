"""Figures of the benches from the runs they leave, printed as 'name = number' for signoff.

usage: python3 -m kaumix.post BENCH [options]   (in the run's folder $SIGNOFF_DIR, or --dir)
Each bench's deck writes BENCH.raw; the netlists are signoff's run.sp and cells.spice there."""

import argparse
import math
import os
import sys
from pathlib import Path

from . import figures, modes, netlist, noise as noisemath, raw as rawfile, stability, trim

IF, RF, LO, SUM = 100e6, 900e6, 1e9, 1.9e9
# standby: the stress of a state is judged over its last 100 ns; its current has settled when the last
# IF periods carry no more than 5 % or 2 nA above those before
STRESS_SPAN, SETTLED_REL, SETTLED_ABS = 100e-9, 0.05, 2e-9


def texts(folder):
    """The netlists of a run: signoff's cells.spice and run.sp in its folder."""
    folder = Path(folder)
    found = []
    for name in ("cells.spice", "run.sp"):
        path = folder / name
        if not path.exists():
            raise figures.FigureError(f"{path} is missing: the deck did not run here")
        found.append(path.read_text(errors="replace"))
    return found


def load(folder, bench):
    folder = Path(folder)
    texts = []
    for name in ("cells.spice", "run.sp"):
        path = folder / name
        if not path.exists():
            raise figures.FigureError(f"{path} is missing: the deck did not run here")
        texts.append(path.read_text(errors="replace"))
    return rawfile.read(folder / f"{bench}.raw"), netlist.devices(texts)


def show(name, value):
    if not math.isfinite(value):
        raise figures.FigureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def vce_lines(raw, devices, start, stop):
    for cls, (low, high) in sorted(figures.vce_by_class(raw, devices, start, stop).items()):
        show(f"vce_min_{cls}", low)
        show(f"vce_max_{cls}", high)


def convert(raw, devices, args, vdd):
    stop = raw["time"][-1]
    start = stop - args.periods / IF
    p_if = figures.tone_power_dbm(raw, args.plus, args.minus, IF, start, stop, args.load)
    p_rf = figures.tone_power_dbm(raw, args.plus, args.minus, RF, start, stop, args.load)
    p_lo = figures.tone_power_dbm(raw, args.plus, args.minus, LO, start, stop, args.load)
    show("gain_db", p_if - args.prf)
    show("if_over_feedthrough_db", p_if - max(p_rf, p_lo))
    show("pif_dbm", p_if)
    show("prf_load_dbm", p_rf)
    show("plo_load_dbm", p_lo)
    show("pdc_mw", figures.supply_mw(raw, args.supply, vdd, start, stop))
    show("icc_ma", figures.supply_mw(raw, args.supply, vdd, start, stop) / vdd)
    core = [d for d in devices if d.kind == "hbt" and d.cell == "quad"]
    if len(core) != 4:
        raise figures.FigureError(f"found {len(core)} quad HBTs, not 4")
    total = sum(figures.spectrum.mean(raw["time"], figures.window(raw, f"i(@q.{d.path}.qnpn13g2[ic])"), start, stop) for d in core)
    show("icore_ma", total * 1e3)
    stress_lines(raw, devices, start, stop)


def vce(raw, devices, args, vdd):
    stop = raw["time"][-1]
    start = stop - args.periods / IF
    vce_lines(raw, devices, start, stop)
    show("vce_max_v", max(high for _, high in figures.vce_by_class(raw, devices, start, stop).values()))
    if args.conducting:
        # with IREF absent nothing conducts: the figure is then not printed, and a row that needs it fails
        try:
            show(f"vce_min_{args.conducting}_on", figures.vce_min_conducting(raw, devices, args.conducting, start, stop))
        except figures.NotConducting as off:
            print(f"{args.conducting}_conducting = 0")
            print(f"* {off}")


def stress_lines(raw, devices, start, stop):
    """The largest Vce of each HBT class and of all, and the largest lv and hv MOS terminal voltages."""
    vce_lines(raw, devices, start, stop)
    show("vce_max_v", max(high for _, high in figures.vce_by_class(raw, devices, start, stop).values()))
    for kind in ("lv_mos", "hv_mos"):
        largest, where = figures.mos_largest(raw, devices, kind, start, stop)
        show(f"{kind.replace('_', '')}_max_v", largest)
        print(f"* {kind} largest at {where}")


def states(specs, stop):
    """[(name, start, end)] of the standby bench's states from --state NAME:END_NS, in order: each
    state spans from the one before it (the first from the run's start) to its end."""
    found, start = [], 0.0
    for spec in specs:
        try:
            name, end_ns = spec.split(":")
            end = float(end_ns) * 1e-9
        except ValueError:
            raise figures.FigureError(f"--state {spec!r} is not NAME:END_NS") from None
        if not name.isidentifier() or end <= start or end > stop * (1 + 1e-9):
            raise figures.FigureError(f"--state {spec!r}: the states must end one after another, within the run")
        found.append((name, start, end))
        start = end
    if not found:
        raise figures.FigureError("standby: name at least one --state")
    return found


def settled_current(time, supply, end, span, name):
    """(now, before): the average current out of the supply (its branch current is negative) over the span
    before end and over the span before that. A falling tail is judged at an upper bound of where it
    settles; a current that rises by more than 5 % or 2 nA was judged too early, and fails."""
    now = -figures.spectrum.mean(time, supply, end - span, end)
    before = -figures.spectrum.mean(time, supply, end - 2 * span, end - span)
    if now - before > max(SETTLED_REL * abs(before), SETTLED_ABS):
        raise figures.FigureError(f"state {name} had not settled by {end * 1e9:g} ns: its current rose from "
                                  f"{before * 1e6:.4g} to {now * 1e6:.4g} uA over the last IF periods")
    return now, before


def standby(raw, devices, args, vdd):
    """Each off state at the end of its span: the average current from VCC over the last IF periods, its
    change from the periods before (a state that still moves was judged too early), each VCC lead's
    share, and the devices' stress over the last 100 ns; then the stress over the whole run."""
    time = raw["time"]
    supply = figures.window(raw, f"i({args.supply})")
    passives = netlist.passives_on(texts(args.dir), args.supply)
    span = args.periods / IF
    for name, begin, end in states(args.state, time[-1]):
        if end - begin < 2 * span or end - begin < STRESS_SPAN:
            raise figures.FigureError(f"state {name} lasts {(end - begin) * 1e9:g} ns: too short to be judged settled")
        now, before = settled_current(time, supply, end, span, name)
        show(f"standby_{name}_ua", now * 1e6)
        show(f"standby_{name}_drift_ua", (now - before) * 1e6)
        found = modes.leads(raw, devices, passives, args.supply, end - span, end)
        for path, current in sorted(found.items()):
            show(f"lead_{name}_{path.replace('.', '_')}_ua", current * 1e6)
        show(f"leads_sum_{name}_ua", sum(found.values()) * 1e6)
        classes = figures.vce_by_class(raw, devices, end - STRESS_SPAN, end)
        for cls, (low, high) in sorted(classes.items()):
            show(f"vce_max_{name}_{cls}", high)
        show(f"vce_max_{name}_v", max(high for _, high in classes.values()))
        for kind in ("lv_mos", "hv_mos"):
            largest, where = figures.mos_largest(raw, devices, kind, end - STRESS_SPAN, end)
            show(f"{kind.replace('_', '')}_max_{name}_v", largest)
            print(f"* {name}: {kind} largest at {where}")
    # from the first transition to the run's end, the transitions between the states included (reported)
    since = args.transitions_from_ns * 1e-9
    if not time[0] <= since < time[-1]:
        raise figures.FigureError(f"--transitions-from-ns {args.transitions_from_ns:g} lies outside the run")
    show("vce_max_run_v", max(high for _, high in figures.vce_by_class(raw, devices, since, time[-1]).values()))


def wake(raw, devices, args, vdd):
    """EN rises, falls and rises again (--toggle-ns RISE,FALL,RISE), or the macro wakes once at one edge
    (--toggle-ns EDGE: EN or IREF arriving): the time after each rise until the IF output stays within
    the band (0.5 dB) of its settled value (sliding whole IF periods, 1 ns apart), the gain settled after
    each, the lowest voltage of the --vcq node during each once the --bias node is up, and the stress over
    the whole run. Each wake must stand still at its end, its trend too (modes.settle_time): where one
    does not, no wake time and no toggle gain are printed (their rows then fail), and the rest is.
    The RF power is the run's own (its deck's last prf); a --prf that differs from it is an error."""
    try:
        edges = [float(x) * 1e-9 for x in args.toggle_ns.split(",")]
    except (AttributeError, ValueError):
        raise figures.FigureError(f"--toggle-ns {args.toggle_ns!r} is not RISE,FALL,RISE or EDGE in ns") from None
    stop = raw["time"][-1]
    if len(edges) not in (1, 3) or any(b <= a for a, b in zip(edges, edges[1:] + [stop])):
        raise figures.FigureError("the edges must rise (and fall and rise again) one after another before the run ends")
    prf = modes.deck_param(texts(args.dir)[1], "prf")
    if prf is None:
        raise figures.FigureError("the run's deck sets no prf: its RF power is unknown")
    if args.prf is not None and abs(args.prf - prf) > 1e-9:
        raise figures.FigureError(f"--prf {args.prf:g} dBm, but the run drives {prf:g} dBm")
    spans = [("wake", edges[0], stop)] if len(edges) == 1 else [("wake", edges[0], edges[1]), ("rewake", edges[2], stop)]
    times, gains, lows, unsettled = [], [], [], []
    for name, begin, end in spans:
        ends = modes.wake_windows(begin, end)
        try:
            took, settled = modes.settle_time(ends, modes.period_powers_dbm(raw, args.plus, args.minus, ends, args.load),
                                              args.band_db, begin, trend=True)
        except modes.NotSettled as late:
            # no time and no gain for a wake still moving at its end; VCQ and the stress are still judged
            unsettled.append(f"{name}: {late}")
        else:
            times.append((name, took))
            gains.append(settled - prf)
        if args.vcq:
            low = modes.lowest_once_biased(raw, args.vcq.lower(), args.bias.lower() if args.bias else None, begin, end)
            show(f"{name}_vcq_min_v", low)
            lows.append(low)
    if unsettled:
        # the first span's own figure is named wake_time_ns as well, so none of the spans' figures is printed
        for name, took in times:
            print(f"* {name}: settled {took * 1e9:.0f} ns after its edge")
        for line in unsettled:
            print(f"* {line}: wake_time_ns and toggle_gain_delta_db are not printed, so their rows fail")
    else:
        for (name, took), gain in zip(times, gains):
            show(f"{name}_time_ns", took * 1e9)
            show(f"{name}_gain_db", gain)
        show("wake_time_ns", max(took for _, took in times) * 1e9)
        if len(gains) == 2:
            show("toggle_gain_delta_db", gains[1] - gains[0])
    if lows:
        show("vcq_min_v", min(lows))
    stress_lines(raw, devices, raw["time"][0], stop)


def startup(raw, devices, args, vdd):
    """The supply ramped from 0 (startup.raw) against the same macro with the supply on from the start
    (startup_ref.raw, its own run): the IF output over the last IF periods of each, and the time after
    the ramp's end until the ramped run stays within the band of its settled value."""
    ref = rawfile.read(Path(args.dir) / "startup_ref.raw")
    stop, ref_stop = raw["time"][-1], ref["time"][-1]
    ramped = figures.tone_power_dbm(raw, args.plus, args.minus, IF, stop - args.periods / IF, stop, args.load)
    steady = figures.tone_power_dbm(ref, args.plus, args.minus, IF, ref_stop - args.periods / IF, ref_stop, args.load)
    show("pif_ramped_dbm", ramped)
    show("pif_steady_dbm", steady)
    show("startup_delta_db", ramped - steady)
    ramp_end = args.ramp_ns * 1e-9
    ends = modes.wake_windows(ramp_end, stop)
    took, _ = modes.settle_time(ends, modes.period_powers_dbm(raw, args.plus, args.minus, ends, args.load),
                                args.band_db, ramp_end, must_move=False)
    show("startup_settle_ns", took * 1e9)
    stress_lines(raw, devices, raw["time"][0], stop)


def steps(args):
    return [args.start_dbm + k * args.step_db for k in range(args.steps)]


def sweep(raw, args, plus, minus):
    """Output powers and settling (dB between the last two IF periods) of each power step."""
    outs, settles = [], []
    for k in range(args.steps):
        end = (k + 1) * args.step_ns * 1e-9
        last = figures.tone_power_dbm(raw, plus, minus, IF, end - 1 / IF, end, args.load)
        before = figures.tone_power_dbm(raw, plus, minus, IF, end - 2 / IF, end - 1 / IF, args.load)
        outs.append(last)
        settles.append(last - before)
    return outs, settles


def step_currents(raw, args):
    """The average current from VCC over the last IF period of each power step, in mA."""
    current = figures.window(raw, f"i({args.supply})")
    ends = [(k + 1) * args.step_ns * 1e-9 for k in range(args.steps)]
    return [-figures.spectrum.mean(raw["time"], current, end - 1 / IF, end) * 1e3 for end in ends]


def at_step(pins, values, dbm):
    """The value of the step whose available power is dbm; a power that no step holds is an error."""
    for pin, value in zip(pins, values):
        if abs(pin - dbm) < 1e-6:
            return value
    raise figures.FigureError(f"no power step is at {dbm:g} dBm (steps {pins[0]:g} to {pins[-1]:g} dBm)")


def p1db(raw, devices, args, vdd):
    pins = steps(args)
    outs, settles = sweep(raw, args, args.plus, args.minus)
    iccs = step_currents(raw, args)
    quads = [d for d in devices if d.kind == "hbt" and d.cell == "quad"]
    for k, (pin, out, settle, icc) in enumerate(zip(pins, outs, settles, iccs)):
        end = (k + 1) * args.step_ns * 1e-9
        low = min(float(figures.terminal_voltage(raw, d, "c", "e")[figures.mask(raw, end - 2 / IF, end)].min()) for d in quads)
        print(f"step{k}_pin_dbm = {pin:.6g}")
        show(f"step{k}_pout_dbm", out)
        show(f"step{k}_settle_db", settle)
        show(f"step{k}_quad_vce_min_v", low)
        show(f"step{k}_icc_ma", icc)
    if args.carrier_dbm is not None:
        # the supply under the reader's carrier: the step at that power, ramped up from the one before
        show("icc_carrier_ma", at_step(pins, iccs, args.carrier_dbm))
    ip, op, gain = figures.p1db(pins, outs)
    show("gain_db", gain)
    show("ip1db_dbm", ip)
    show("op1db_dbm", op)
    show("gain_rise_db", figures.gain_rise_db(pins, outs))
    show("settle_worst_db", max(abs(s) for s in settles[: max(2, len(settles))]))


def compare(raw, devices, args, vdd):
    pins = steps(args)
    results = {}
    for side in ("act", "res"):
        outs, _ = sweep(raw, args, f"ifp_{side}", f"ifn_{side}")
        ip, op, gain = figures.p1db(pins, outs)
        quads = [d for d in devices if d.kind == "hbt" and d.cell == "quad" and d.path.startswith(f"x{side}")]
        if len(quads) != 4:
            raise figures.FigureError(f"found {len(quads)} quad HBTs on side {side}, not 4")
        end = args.step_ns * 1e-9
        iq = sum(figures.spectrum.mean(raw["time"], figures.window(raw, f"i(@q.{d.path}.qnpn13g2[ic])"), end - 2 / IF, end) for d in quads)
        results[side] = (op, gain, iq)
        show(f"op1db_{side}_dbm", op)
        show(f"gain_{side}_db", gain)
        show(f"iq_{side}_ma", iq * 1e3)
    show("op1db_gain_db", results["act"][0] - results["res"][0])
    show("gain_delta_db", results["act"][1] - results["res"][1])
    show("iq_delta_pct", (results["act"][2] / results["res"][2] - 1) * 100)


def lo_iso(raw, devices, args, vdd):
    stop = raw["time"][-1]
    start = stop - args.periods / IF
    p_lo = figures.tone_power_dbm(raw, args.plus, args.minus, LO, start, stop, args.load)
    show("plo_load_dbm", p_lo)
    show("isolation_db", args.plo - p_lo)


def iip3(raw, devices, args, vdd):
    stop = raw["time"][-1]
    start = stop - 1 / 10e6  # tones on a 10 MHz grid: one whole period of 10 MHz
    fund = [figures.tone_power_dbm(raw, args.plus, args.minus, f, start, stop, args.load, 10e6) for f in (100e6, 90e6)]
    im3 = [figures.tone_power_dbm(raw, args.plus, args.minus, f, start, stop, args.load, 10e6) for f in (110e6, 80e6)]
    for name, value in zip(("p100_dbm", "p90_dbm", "p110_dbm", "p80_dbm"), fund + im3):
        show(name, value)
    pout, pim = sum(fund) / 2, max(im3)
    show("gain_db", pout - args.prf)
    show("iip3_dbm", args.prf + (pout - pim) / 2)


def kicks(raw, devices, args, vdd):
    """decay_db of each kick at each observed node. A kick's own node must move; a further node
    that it does not reach (below 1 uV: the IF output of a balanced quad) has nothing that rings,
    and is printed as not excited rather than judged."""
    worst = math.inf
    for spec in args.kick:
        try:
            name, node_plus, node_minus, at_ns = spec.split(":")
            at = float(at_ns) * 1e-9
        except ValueError:
            raise figures.FigureError(f"--kick {spec!r} is not NAME:NODE+:NODE-:TIME_NS") from None
        volts = figures.window(raw, netlist.vector(node_plus)) - (figures.window(raw, netlist.vector(node_minus)) if node_minus else 0)
        if name.endswith("_if") and stability.peak(raw["time"], volts, at, args.within_ns * 1e-9) < 1e-6:
            print(f"excited_{name} = 0")
            continue
        decay = stability.decay_db(raw["time"], volts, at, args.within_ns * 1e-9)
        show(f"decay_{name}_db", decay)
        worst = min(worst, decay)
    show("decay_db", worst)


def noise(folder, args, temp):
    """nf_ssb_est_db from the values that the noise deck printed in its log."""
    path = Path(folder) / "run.log"
    if not path.exists():
        raise figures.FigureError(f"{path} is missing: the deck did not run here")
    names = ["rppd_r", "rppd_onoise", "onoise_bal", "onoise_sw", "gain_bal", "gain_sw"]
    try:
        values = trim.read_values(path.read_text(errors="replace"), names)
    except trim.TrimError as error:
        raise figures.FigureError(str(error)) from None
    ratio = noisemath.resistor_noise_ratio(values["rppd_onoise"], values["rppd_r"], temp)
    show("rppd_noise_ratio", ratio)
    if not 0.8 < ratio < 1.25:
        raise figures.FigureError(f"a lone rppd makes {ratio:.3g} of 4kTR in .noise: the noise estimate cannot be trusted")
    show("gain_sw", values["gain_sw"])
    show("gain_bal", values["gain_bal"])
    show("nf_ssb_est_db", noisemath.nf_ssb_est_db(values["onoise_sw"], values["onoise_bal"], values["gain_sw"], temp))


BENCHES = {"convert": convert, "vce": vce, "p1db": p1db, "compare": compare, "lo_iso": lo_iso, "iip3": iip3,
           "stability": kicks, "standby": standby, "wake": wake, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaumix.post", description=__doc__)
    parser.add_argument("bench", choices=sorted([*BENCHES, "noise"]))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", help="the raw file's name without .raw (default: the bench's)")
    parser.add_argument("--plus", default="ifp")
    parser.add_argument("--minus", default="ifn")
    parser.add_argument("--load", type=float, default=400.0, help="differential load, ohm")
    parser.add_argument("--prf", type=float, help="RF available power, dBm (a tone; default -30, wake: the run's own)")
    parser.add_argument("--plo", type=float, default=0.0, help="LO available power, dBm")
    parser.add_argument("--supply", default="vcc")
    parser.add_argument("--periods", type=int, default=2, help="IF periods at the run's end that are measured")
    parser.add_argument("--start-dbm", type=float, default=-24.0)
    parser.add_argument("--step-db", type=float, default=2.0)
    parser.add_argument("--steps", type=int, default=13)
    parser.add_argument("--step-ns", type=float, default=60.0)
    parser.add_argument("--carrier-dbm", type=float, help="p1db: also icc_carrier_ma, the supply current of the step at this power")
    parser.add_argument("--kick", action="append", default=[], help="NAME:NODE+:NODE-:TIME_NS")
    parser.add_argument("--within-ns", type=float, default=20.0)
    parser.add_argument("--conducting", help="vce: also the smallest Vce of this HBT class while it conducts")
    parser.add_argument("--toggle-ns", help="wake: the edges RISE,FALL,RISE, or one EDGE, in ns")
    parser.add_argument("--band-db", type=float, default=0.5, help="wake, startup: the settling band, dB")
    parser.add_argument("--state", action="append", default=[], help="standby: NAME:END_NS of each off state, in order")
    parser.add_argument("--transitions-from-ns", type=float, default=0.0,
                        help="standby: vce_max_run_v from this time (the first transition) to the run's end")
    parser.add_argument("--vcq", help="wake: the node whose lowest voltage during each wake is printed (VCQ)")
    parser.add_argument("--bias", help="wake: --vcq is judged from when this node is up (VA; default: from the edge)")
    parser.add_argument("--ramp-ns", type=float, default=1000.0, help="startup: when the supply ramp ends, ns")
    args = parser.parse_args(argv)
    if args.prf is None and args.bench != "wake":
        args.prf = -30.0
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if args.bench == "noise":
            noise(args.dir, args, float(os.environ.get("SIGNOFF_TEMP", "nan")))
            return 0
        raw, devices = load(args.dir, args.raw or args.bench)
        BENCHES[args.bench](raw, devices, args, vdd)
    except (figures.FigureError, rawfile.RawError, figures.spectrum.WindowError, netlist.NetlistError,
            stability.DecayError, noisemath.NoiseError) as error:
        print(f"Error: {args.bench}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
