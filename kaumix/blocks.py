"""Figures of the block benches (bench/blocks/) from the raw files that each deck writes in its run
folder, printed as 'name = number', then the bench's own pass condition, the one its deck states:
'works = 1', or 'works = 0' with a 'stops:' line for each condition missed.

usage: python3 -m kaumix.blocks BENCH --dir RUNFOLDER     (tools/blocksim runs it after ngspice)
       python3 -m kaumix.blocks table --root build/blocks --benches B.. --corners C.. [--out FILE]
The table reads the figures.txt that blocksim leaves in each run folder ROOT/BENCH.CORNER; a run with
none, or with an error in it, has no reading, and the table then exits non-zero."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import figures, raw, spectrum

IF, RF, LO = 100e6, 900e6, 1e9
QUAD_DC_A = 2e-3  # quad_tb's Gm stand-in: 2 mA a side, which each load carries whole
SENSE_OHM = 25e3


class BlockError(ValueError):
    """A raw file or vector is missing, or a figure cannot be worked out from the run."""


ERRORS = (BlockError, raw.RawError, figures.FigureError, spectrum.WindowError)


def point(data, name):
    """The value of a vector of an operating point (or a one-point .ac) raw file."""
    if name not in data:
        raise BlockError(f"the run wrote no vector {name}")
    values = data[name]
    if values.size != 1:
        raise BlockError(f"{name} holds {values.size} points, not one")
    value = values[0]
    if not np.isfinite(value):
        raise BlockError(f"{name} is not a number")
    return value


def read_points(folder, bench, names):
    """{name: raw data} of BENCH.NAME.raw for each name."""
    return {name: raw.read(Path(folder) / f"{bench}.{name}.raw") for name in names}


# ---- gm_tb: gm_stage with the linearizer (copy L) and with resbias (copy R), .op and .ac at 900 MHz

def gm_tb(folder):
    op = raw.read(Path(folder) / "gm_tb.op.raw")
    ac = raw.read_complex(Path(folder) / "gm_tb.ac.raw")
    v = lambda name: float(point(op, name))
    a = lambda name: complex(point(ac, name))
    if abs(a("frequency") - RF) > 1:
        raise BlockError(f"the .ac ran at {a('frequency').real:g} Hz, not {RF:g}")
    f = {}
    f["icp_l_ma"], f["icn_l_ma"] = v("i(vmpl)") * 1e3, v("i(vmnl)") * 1e3
    f["icp_r_ma"], f["icn_r_ma"] = v("i(vmpr)") * 1e3, v("i(vmnr)") * 1e3
    f["iq_l_ma"] = f["icp_l_ma"] + f["icn_l_ma"]
    f["iq_r_ma"] = f["icp_r_ma"] + f["icn_r_ma"]
    f["iq_delta_pct"] = 100 * (f["iq_r_ma"] - f["iq_l_ma"]) / f["iq_l_ma"]
    for name, vec in (("va_v", "v(va)"), ("vsnk_v", "v(vsnk)"), ("bp_l_v", "v(bpl)"), ("bn_l_v", "v(bnl)"),
                      ("ap_l_v", "v(xlin.ap)"), ("an_l_v", "v(xlin.an)"), ("eqp_l_v", "v(xlin.eqp)")):
        f[name] = v(vec)
    # VCQ's ammeters carry the current into the compensators' collectors
    f["iqc_l_ua"] = v("i(vcql)") * 1e6 / 2
    f["vce_qgm_l_v"] = v("v(cpl)") - v("v(xgl.ep)")
    f["vce_qc_l_v"] = v("v(vcql)") - v("v(xlin.eqp)")
    # the linearizer's sense devices (SC), drawn from VCC through biasgen's cascode
    f["isc_l_ma"] = v("i(vscl)") * 1e3
    if f["isc_l_ma"] <= 0:
        raise BlockError("copy L's sense line carries no current")
    f["sc_l_v"] = v("v(scl)")
    f["vce_qs_l_v"] = v("v(scl)") - v("v(xlin.sep)")
    f["sense_ratio_l"] = f["iq_l_ma"] / f["isc_l_ma"]
    f["vbq_v"] = v("v(vbq)")
    f["bp_r_v"], f["bn_r_v"], f["vr_r_v"] = v("v(bpr)"), v("v(bnr)"), v("v(xres.vr)")
    f["iqf_r_ua"] = v("i(vcqr)") * 1e6
    for side in ("l", "r"):
        icd = a(f"i(vmp{side})") - a(f"i(vmn{side})")
        vbd = a(f"v(bp{side})") - a(f"v(bn{side})")
        emf = a(f"v(sp{side})") - a(f"v(sn{side})")
        if vbd == 0 or emf == 0:
            raise BlockError(f"copy {side.upper()} has no RF drive at its bases")
        f[f"gm_{side}_ms"] = abs(icd / vbd) * 1e3
        # the P half's current through its 25 ohm source resistance
        zin = (a(f"v(rfp{side})") - a(f"v(rfn{side})")) / ((a(f"v(sp{side})") - a(f"v(rfp{side})")) / 25)
        f[f"zin_{side}_re"], f[f"zin_{side}_im"] = zin.real, zin.imag
        f[f"gt_{side}_ms"] = abs(icd / emf) * 1e3
    f["gm_delta_db"] = 20 * math.log10(f["gm_r_ms"] / f["gm_l_ms"])
    f["gt_delta_db"] = 20 * math.log10(f["gt_r_ms"] / f["gt_l_ms"])
    order = ["icp_l_ma", "icn_l_ma", "icp_r_ma", "icn_r_ma", "iq_l_ma", "iq_r_ma", "iq_delta_pct", "va_v", "vsnk_v",
             "bp_l_v", "bn_l_v", "ap_l_v", "an_l_v", "eqp_l_v", "iqc_l_ua", "vce_qgm_l_v", "vce_qc_l_v", "isc_l_ma",
             "sc_l_v", "vce_qs_l_v", "sense_ratio_l", "vbq_v", "bp_r_v",
             "bn_r_v", "vr_r_v", "iqf_r_ua", "gm_l_ms", "gm_r_ms", "gm_delta_db", "zin_l_re", "zin_l_im", "zin_r_re",
             "zin_r_im", "gt_l_ms", "gt_r_ms", "gt_delta_db"]
    return {name: f[name] for name in order}


# ---- gm_compress_tb: a 900 MHz power sweep of both copies, one transient a level

PIN = re.compile(r"^gm_compress_tb\.pin(-?\d+(?:\.\d+)?)\.raw$")


def compress_steps(folder):
    """[(available dBm, raw file)] of the sweep, rising power."""
    steps = []
    for path in Path(folder).glob("gm_compress_tb.pin*.raw"):
        match = PIN.match(path.name)
        if not match:
            raise BlockError(f"{path.name}: no input power in the name")
        steps.append((float(match[1]), path))
    if len(steps) < 3:
        raise BlockError(f"found {len(steps)} power steps in {folder}, three at least are needed")
    return sorted(steps)


def gain_peak_db(pin_dbm, amplitude):
    """The largest gain rise over the lowest step, 0 or more, of the steps below the 1 dB compression."""
    gain = 20 * np.log10(np.asarray(amplitude, float)) - np.asarray(pin_dbm, float)
    rel = gain - gain[0]
    below = np.nonzero(rel <= -1)[0]
    end = below[0] if below.size else rel.size
    return float(max(0.0, rel[1:end].max(initial=0.0)))


def gm_compress_tb(folder):
    pins, amp, avg = [], {"l": [], "r": []}, {"l": [], "r": []}
    for pin, path in compress_steps(folder):
        data = raw.read(path)
        time = data["time"]
        stop = time[-1]
        start = stop - 9 / RF  # the last 9 RF periods (10 ns)
        emf = spectrum.tone(time, figures.window(data, "v(spl)") - figures.window(data, "v(snl)"), RF, start, stop)
        want = 2 * figures.available_dbm_to_half_amplitude(pin)
        if abs(emf / want - 1) > 0.01:
            raise BlockError(f"{path.name}: the source's EMF is {emf:.4g} V, not the {want:.4g} V of {pin:g} dBm")
        pins.append(pin)
        for side in ("l", "r"):
            plus, minus = figures.window(data, f"i(vmp{side})"), figures.window(data, f"i(vmn{side})")
            amp[side].append(spectrum.tone(time, plus - minus, RF, start, stop))
            avg[side].append(spectrum.mean(time, plus + minus, start, stop))
    f = {}
    for k, pin in enumerate(pins):
        f[f"step{k}_pin_dbm"] = pin
        for side, name in (("l", "lin"), ("r", "res")):
            f[f"step{k}_i1_{name}_ma"] = amp[side][k] * 1e3
            f[f"step{k}_gain_{name}_db"] = 20 * math.log10(amp[side][k] / amp[side][0]) - (pin - pins[0])
            f[f"step{k}_iavg_{name}_ma"] = avg[side][k] * 1e3
    f["ss_gain_delta_db"] = 20 * math.log10(amp["r"][0] / amp["l"][0])
    out = {}
    for side, name in (("l", "lin"), ("r", "res")):
        dbma = [20 * math.log10(a * 1e3) for a in amp[side]]
        ip, op, _ = figures.p1db(pins, dbma)
        out[name] = (ip, op)
        f[f"ip1_{name}_dbm"] = ip
    for name in ("lin", "res"):
        f[f"i1db_{name}_ma"] = 10 ** (out[name][1] / 20)
    f["op1db_gain_db"] = out["lin"][1] - out["res"][1]
    for side, name in (("l", "lin"), ("r", "res")):
        f[f"iq_{name}_ma"] = avg[side][0] * 1e3
    for side, name in (("l", "lin"), ("r", "res")):
        f[f"iavg_{name}_p1_ma"] = float(np.interp(out[name][0], pins, avg[side])) * 1e3
    for name in ("lin", "res"):
        f[f"irise_{name}_p1_pct"] = 100 * (f[f"iavg_{name}_p1_ma"] / f[f"iq_{name}_ma"] - 1)
    for side, name in (("l", "lin"), ("r", "res")):
        f[f"gmax_{name}_db"] = gain_peak_db(pins, amp[side])
    return f


# ---- quad_tb: quad + lo_in + ifbuf, .op and one transient a RF current level

QUAD_WINDOW = 6 / IF  # the last six IF periods (40 to 100 ns)
# the quad's devices as (collector, emitter); a device's Vce counts while it carries at least QUAD_SHARE of
# its own average collector current (as kaumix.figures.vce_min_conducting): one cut off by the LO or by a
# Gm trough may sit at a low Vce without saturating
QUAD_DEVICES = {"xq1": ("v(qp)", "v(cp)"), "xq2": ("v(qn)", "v(cp)"), "xq3": ("v(qp)", "v(cn)"),
                "xq4": ("v(qn)", "v(cn)")}
QUAD_SHARE = 0.25


def quad_steps(folder):
    """[(tag, raw data)] of the RF levels, rising current."""
    steps = []
    for path in Path(folder).glob("quad_tb.irf*.raw"):
        tag = path.name[len("quad_tb.irf"):-len(".raw")]
        if not tag.isdigit():
            raise BlockError(f"{path.name}: no RF level tag in the name")
        steps.append((tag, raw.read(path)))
    if not steps:
        raise BlockError(f"found no RF level (quad_tb.irfNN.raw) in {folder}")
    return sorted(steps)


def quad_tb(folder):
    op = raw.read(Path(folder) / "quad_tb.op.raw")
    v = lambda name: float(point(op, name))
    f = {}
    for node in ("qp", "qn", "rc", "cp", "cn", "lobp", "vbq", "ifp", "ifn", "vbuf"):
        f[f"dc_{node}_v"] = v(f"v({node})")
    f["dc_cfp_v"] = v("v(xbuf.cfp)")
    f["dc_follower_vce_v"] = v("v(xbuf.cfp)") - v("v(ifp)")
    f["dc_quad_vce_v"] = v("v(qp)") - v("v(cp)")
    f["dc_icc_ma"] = -v("i(vcc)") * 1e3
    f["dc_isink_ma"] = v("@n.xbuf.xm3.nsg13_hv_nmos[ids]") * 1e3
    f["rl_dc_ohm"] = (v("v(rc)") - v("v(qp)")) / QUAD_DC_A
    if f["rl_dc_ohm"] <= 0:
        raise BlockError("the quad's load carries no current")
    best_v, best_i = 0.0, 0.0
    worst = {"quad_vce_min_v": math.inf, "quad_vce_min_all_v": math.inf, "quad_vce_max_v": -math.inf, "follower_vce_min_v": math.inf,
             "follower_vce_max_v": -math.inf, "sink_vds_min_v": math.inf, "rf900_dbc_worst": -math.inf,
             "lo1g_dbc_worst": -math.inf}
    for tag, data in quad_steps(folder):
        time = data["time"]
        stop = time[-1]
        start = stop - QUAD_WINDOW
        inside = figures.mask(data, start, stop)
        w = lambda name: figures.window(data, name)
        irf = spectrum.mean(time, w("v(irf)"), start, stop)  # mA, peak a side
        idc = spectrum.mean(time, w("v(idc)"), start, stop)  # mA, the stand-in's DC a side
        qp, qn, cp, cn = w("v(qp)"), w("v(qn)"), w("v(cp)"), w("v(cn)")
        quad, quad_on = [], []
        for device, (collector, emitter) in QUAD_DEVICES.items():
            vce = (w(collector) - w(emitter))[inside]
            ic = w(f"i(@q.xquad.{device}.qnpn13g2[ic])")
            average = spectrum.mean(time, ic, start, stop)
            if not average > 1e-6:
                raise BlockError(f"RF level {tag}: quad device {device} carries {average:g} A on average")
            quad.append(vce)
            quad_on.append(vce[ic[inside] >= QUAD_SHARE * average])
        quad, quad_on = np.concatenate(quad), np.concatenate(quad_on)
        follower = np.concatenate([(w("v(xbuf.cfp)") - w("v(ifp)"))[inside], (w("v(xbuf.cfn)") - w("v(ifn)"))[inside]])
        sink = np.concatenate([w("v(ifp)")[inside], w("v(ifn)")[inside]])
        vd = w("v(ifp)") - w("v(ifn)")
        tone = lambda wave, h: spectrum.tone(time, wave, h * IF, start, stop, IF)
        a1, a9, a10, a19 = (tone(vd, h) for h in (1, 9, 10, 19))
        alo = tone(w("v(lobp)") - w("v(lobn)"), 10)
        aq, aq19 = tone(qp - qn, 1), tone(qp - qn, 19)
        if a1 <= 0 or aq <= 0 or irf <= 0:
            raise BlockError(f"RF level {tag}: no IF output or no RF drive")
        s = {"irf_ma": irf, "idc_ma": idc, "quad_vce_min_v": quad_on.min(), "quad_vce_min_all_v": quad.min(),
             "quad_vce_max_v": quad.max(),
             "follower_vce_min_v": follower.min(), "follower_vce_max_v": follower.max(), "sink_vds_min_v": sink.min(),
             "icc_avg_ma": -spectrum.mean(time, w("i(vcc)"), start, stop) * 1e3,
             "vif_mv": a1 * 1e3, "pif_dbm": spectrum.dbm(a1, 400), "ztrans_ohm": a1 / (irf * 1e-3),
             "ztrans_quad_ohm": aq / (irf * 1e-3), "quad_gain_ratio": aq / (irf * 1e-3) / (4 / math.pi * f["rl_dc_ohm"]),
             "buffer_gain": a1 / aq, "sum1g9_quad_dbc": 20 * math.log10(aq19 / aq),
             "rf900_dbc": 20 * math.log10(a9 / a1), "lo1g_dbc": 20 * math.log10(a10 / a1),
             "sum1g9_dbc": 20 * math.log10(a19 / a1), "lo_base_diff_mv": alo * 1e3}
        for name, value in s.items():
            f[f"{name}_{tag}"] = float(value)
        for name in worst:
            base = name.replace("_worst", "")
            pick = min if "_min" in name else max
            worst[name] = pick(worst[name], float(s[base]))
        if s["quad_vce_min_v"] >= 0.3 and s["vif_mv"] > best_v:
            best_v, best_i = s["vif_mv"], irf
    f["vif_max_quad_ok_mv"] = best_v
    f["irf_at_vif_max_ma"] = best_i
    f.update(worst)
    return f


# ---- biasgen_tb: operating points at codes 0, 8, 15, with TEST, over the supply, stressed and IREF absent

BIASGEN_POINTS = ("code0", "code8", "code15", "test1", "test0", "testopen", "vcc30", "vcc33", "vcc36", "stress", "off")
LV_NODES = ("v(iref)", "v(x1.nsum)", "v(x1.nl0)", "v(x1.nl1)", "v(x1.nl2)", "v(x1.nl3)", "v(trim0)", "v(trim1)",
            "v(trim2)", "v(trim3)", "v(x1.ncb)", "v(x1.nu)")
QZ_IC = "i(@q.x1.xqz.qnpn13g2[ic])"
# Vce of the HBTs that biasgen biases in its bench: the sense devices (collectors on SC), Qc (on VCQ),
# the shunt's QZ and its diode QZD
HBT_VCE = {"qs": ("v(sc)", "v(xl.sep)"), "qc": ("v(vcq)", "v(xl.eqp)"), "qz": ("v(vcq)", "v(x1.nze)"),
           "qzd": ("v(x1.nze)", None)}


def vce(data, hbt):
    collector, emitter = HBT_VCE[hbt]
    return float(point(data, collector)) - (float(point(data, emitter)) if emitter else 0.0)


def biasgen_tb(folder):
    runs = read_points(folder, "biasgen_tb", BIASGEN_POINTS)
    f = {}
    for code in (0, 8, 15):
        data = runs[f"code{code}"]
        v = lambda name, data=data: float(point(data, name))
        for name, value in (("va", v("v(va)")), ("vsnk", v("v(vsnk)")), ("vcq", v("v(vcq)")),
                            ("icq_ma", 1e3 * v("i(vcq)")), ("iqz_ma", 1e3 * v(QZ_IC)), ("vbq", v("v(vbq)")),
                            ("vbuf", v("v(vbuf)")), ("ibuf_ma", -1e3 * v("i(vif)") / 2), ("vrc", v("v(rc)")),
                            ("icore_ma", -1e3 * v("i(vcp)")), ("vsc", v("v(sc)")), ("isc_ma", 1e3 * v("i(vsc)")),
                            ("viref", v("v(iref)")), ("vnsum", v("v(x1.nsum)")), ("ivcc_ma", 1e3 * v("i(vib)")),
                            ("vpt", v("v(x1.pt)"))):
            f[f"{name}_c{code}"] = value
        for hbt in HBT_VCE:
            f[f"vce_{hbt}_c{code}"] = vce(data, hbt)
    if f["icore_ma_c8"] <= 0:
        raise BlockError("the core carries no current at code 8")
    f["code_step_pct"] = 100 * (f["icore_ma_c15"] - f["icore_ma_c0"]) / f["icore_ma_c8"] / 15
    f["isc_share_c8"] = f["isc_ma_c8"] / f["icore_ma_c8"]
    t1 = lambda name: float(point(runs["test1"], name))
    t0 = lambda name: float(point(runs["test0"], name))
    f["vsense_test1"] = t1("v(sense)")
    f["isense_ua_test1"] = 1e6 * t1("v(sense)") / SENSE_OHM
    f["icore_ma_test1"] = -1e3 * t1("i(vcp)")
    if t1("v(sense)") <= 0:
        raise BlockError("SENSE carries no current with TEST = 1")
    f["sense_ratio"] = -t1("i(vcp)") / (t1("v(sense)") / SENSE_OHM)
    f["vtn_test1"], f["vtp_test1"], f["vnps_test1"] = t1("v(x1.tn)"), t1("v(x1.tp)"), t1("v(x1.nps)")
    f["vsense_test0"] = t0("v(sense)")
    f["isense_na_test0"] = 1e9 * t0("v(sense)") / SENSE_OHM
    f["icore_ma_test0"] = -1e3 * t0("i(vcp)")
    f["icore_shift_pct"] = 100 * (f["icore_ma_test1"] - f["icore_ma_test0"]) / f["icore_ma_test0"]
    f["vtest_open"] = float(point(runs["testopen"], "v(test)"))
    f["isense_na_open"] = 1e9 * float(point(runs["testopen"], "v(sense)")) / SENSE_OHM
    # the VBQ divider's share of the RC current, from a copy of its resistor at 1 V
    icalib = float(point(runs["code8"], "i(vcal)"))
    if icalib >= 0:
        raise BlockError("the divider's resistor copy carries no current")
    rcal = -1 / icalib
    for supply in ("30", "33", "36"):
        s = lambda name, data=runs[f"vcc{supply}"]: float(point(data, name))
        f[f"ibleed_ma_at_{supply}"] = 1e3 * (s("i(vrc)") - (s("v(rc)") - s("v(vbq)")) / rcal)
        f[f"vrc_at_{supply}"], f[f"voffh_at_{supply}"] = s("v(rc)"), s("v(x1.offh)")
        f[f"ivcc_ma_at_{supply}"] = 1e3 * s("i(vib)")
    f["ibleed_rise_ma"] = f["ibleed_ma_at_36"] - f["ibleed_ma_at_30"]
    st = lambda name: float(point(runs["stress"], name))
    # lv devices have their bulk at VSS and every node is at or above it: the highest lv node is the
    # largest lv terminal-pair voltage
    f["lv_max_v"] = max(0.0, *(float(point(runs[p], n)) for p in ("code0", "code8", "code15", "stress") for n in LV_NODES))
    # every hv node lies between VSS and VCC: no hv pair exceeds VCC at its highest
    f["hv_max_v"] = st("v(vccb)")
    f["vcq_3v6_c15"], f["va_3v6_c15"], f["vsc_3v6_c15"] = st("v(vcq)"), st("v(va)"), st("v(sc)")
    f["iqz_ma_3v6_c15"] = 1e3 * st(QZ_IC)
    for hbt in HBT_VCE:
        f[f"vce_{hbt}_3v6"] = vce(runs["stress"], hbt)
    # the worst of each HBT over the three codes and the 3.6 V point
    for hbt in HBT_VCE:
        seen = [f[f"vce_{hbt}_c{code}"] for code in (0, 8, 15)] + [f[f"vce_{hbt}_3v6"]]
        f[f"vce_{hbt}_min"], f[f"vce_{hbt}_max"] = min(seen), max(seen)
    off = lambda name: float(point(runs["off"], name))
    for name, vec in (("vrc_off", "v(rc)"), ("vbq_off", "v(vbq)"), ("va_off", "v(va)"), ("vcq_off", "v(vcq)"),
                      ("vsnk_off", "v(vsnk)"), ("voffh_off", "v(x1.offh)"), ("vsc_off", "v(sc)")):
        f[name] = off(vec)
    f["irc_ma_off"] = 1e3 * off("i(vrc)")
    f["ivcc_ma_off"] = -1e3 * off("i(vvcc)")
    return f


# ---- ifbuf_off_tb: the IF buffers with VCCG and VBUF at 0 V, .op and a transient from it

OFF_SETTLED = 1e-6  # the transient's last microsecond


def ifbuf_off_tb(folder):
    op = raw.read(Path(folder) / "ifbuf_off_tb.op.raw")
    tran = raw.read(Path(folder) / "ifbuf_off_tb.tran.raw")
    v = lambda name: float(point(op, name))
    time = figures.window(tran, "time")
    if time.size < 2 or time[-1] - time[0] < 2 * OFF_SETTLED:
        raise BlockError(f"the transient spans {time[-1] - time[0]:g} s, not {2 * OFF_SETTLED:g} s at least")
    start, stop = time[-1] - OFF_SETTLED, time[-1]
    inside = figures.mask(tran, start, stop)
    w = lambda name: figures.window(tran, name)[inside]
    f = {}
    # VCCG's source sees the current that ifbuf draws as negative
    f["ivccg_na"] = -1e9 * spectrum.mean(time, figures.window(tran, "i(vccg)"), start, stop)
    f["ivccg_na_op"] = -1e9 * v("i(vccg)") + 0.0
    vce = [w(f"v(xbuf.cf{s})") - w(f"v(if{s})") for s in "pn"]
    f["follower_vce_max_v"] = max(float(x.max()) for x in vce)
    f["follower_vce_max_v_op"] = max(v(f"v(xbuf.cf{s})") - v(f"v(if{s})") for s in "pn")
    f["gate_max_v"] = max(float(w(f"v(xbuf.g{s})").max()) for s in "pn")
    f["gate_max_v_op"] = max(v(f"v(xbuf.g{s})") for s in "pn")
    f["cf_max_v"] = max(float(w(f"v(xbuf.cf{s})").max()) for s in "pn")
    f["qp_v"], f["ifp_v"] = v("v(qp)"), v("v(ifp)")
    return f


BENCHES = {"gm_tb": gm_tb, "gm_compress_tb": gm_compress_tb, "quad_tb": quad_tb, "biasgen_tb": biasgen_tb,
           "ifbuf_off_tb": ifbuf_off_tb}

# Each bench's pass condition (as its deck states it): (figure, lowest, highest, what it stands for).
PASS = {
    "gm_tb": [
        ("iq_l_ma", 3.6, 4.4, "core current 4.0 mA +-10%"),
        ("vce_qgm_l_v", 0.3, 1.5, "Qgm forward active, under the 1.5 V rule"),
        ("vce_qc_l_v", 0.3, 1.5, "Qc forward active, under the 1.5 V rule"),
        ("vce_qs_l_v", 0.3, 1.5, "sense devices forward active, under the 1.5 V rule"),
        ("gm_l_ms", 11.0, None, "transconductance for the 3 dB gain row with RL 220 ohm"),
    ],
    "gm_compress_tb": [
        ("gmax_lin_db", None, 0.5, "no early injection: gain within +0.5 dB below compression"),
        ("op1db_gain_db", 0.0, None, "the linearizer raises the output 1 dB point over resbias"),
    ],
    "quad_tb": [
        ("quad_vce_min_v", 0.3, None, "quad out of saturation at every RF step while it conducts"),
        ("quad_vce_max_v", None, 1.5, "quad under the 1.5 V rule"),
        ("follower_vce_min_v", 0.3, None, "followers out of saturation"),
        ("follower_vce_max_v", None, 1.5, "followers under the 1.5 V rule"),
        ("sink_vds_min_v", 0.3, None, "buffer sinks keep their Vds"),
        ("quad_gain_ratio_02", 0.75, None, "quad converts: 0.75 of the ideal 2/pi x 2RL of its own load"),
        ("buffer_gain_02", 0.85, None, "buffer gain"),
        ("rf900_dbc_worst", None, -20.0, "900 MHz 20 dB under the IF"),
        ("lo1g_dbc_worst", None, -20.0, "1 GHz 20 dB under the IF"),
    ],
    "biasgen_tb": [
        ("icore_ma_c0", None, 4.0, "trim reaches 4.0 mA from below"),
        ("icore_ma_c15", 4.0, None, "trim reaches 4.0 mA from above"),
        ("code_step_pct", 0.1, 5.0, "a code step within 5% (half a step within the trimmed row)"),
        ("sense_ratio", 195.0, 205.0, "SENSE carries I_core/200 within 2.5%"),
        ("isense_na_test0", None, 100.0, "SENSE off with TEST = 0"),
        ("icore_shift_pct", -1.0, 1.0, "TEST moves the core current under 1%"),
        ("ibleed_rise_ma", 1.0, None, "the bleed rises with the supply"),
        ("lv_max_v", None, 1.32, "lv MOS under 1.32 V"),
        ("hv_max_v", None, 3.6, "hv MOS under 3.6 V"),
        ("vce_qs_min", 0.3, None, "sense devices forward active (codes 0, 8, 15 and 3.6 V)"),
        ("vce_qs_max", None, 1.5, "sense devices under the 1.5 V rule"),
        ("vce_qc_min", 0.3, None, "Qc on VCQ forward active at its three loads and 3.6 V"),
        ("vce_qc_max", None, 1.5, "Qc under the 1.5 V rule"),
        ("vce_qz_min", 0.3, None, "shunt QZ forward active"),
        ("vce_qz_max", None, 1.5, "shunt QZ under the 1.5 V rule"),
        ("vce_qzd_min", 0.3, None, "shunt diode QZD conducting"),
        ("vce_qzd_max", None, 1.5, "shunt diode QZD under the 1.5 V rule"),
        ("iqz_ma_c15", 0.1, None, "the shunt still sinks at the largest load (1.14 mA drawn)"),
        ("isense_na_open", None, 100.0, "SENSE off with TEST left open"),
        ("va_off", None, 0.1, "VA off with IREF absent"),
    ],
    "ifbuf_off_tb": [
        ("ivccg_na", None, 100.0, "ifbuf draws under 0.1 uA from VCCG when off"),
        ("follower_vce_max_v", None, 1.45, "followers under the 1.45 V aim when off"),
        ("gate_max_v", None, 0.3, "cascode gates down: the cascodes off"),
    ],
}

# The figures that the crossings table shows for each bench, besides those that stop it.
KEY = {
    "gm_tb": ["iq_l_ma", "gm_l_ms", "vce_qgm_l_v", "vce_qc_l_v", "vce_qs_l_v", "sense_ratio_l", "zin_l_re",
              "zin_l_im"],
    "gm_compress_tb": ["ip1_lin_dbm", "i1db_lin_ma", "op1db_gain_db", "gmax_lin_db"],
    "quad_tb": ["rl_dc_ohm", "quad_gain_ratio_02", "ztrans_ohm_02", "pif_dbm_28", "quad_vce_min_v", "quad_vce_min_all_v",
                "quad_vce_max_v", "follower_vce_min_v", "sink_vds_min_v"],
    "biasgen_tb": ["icore_ma_c0", "icore_ma_c8", "icore_ma_c15", "code_step_pct", "sense_ratio", "vsc_c8",
                   "vcq_c0", "vcq_c8", "vcq_c15", "vce_qz_max", "vce_qzd_max", "iqz_ma_c15", "lv_max_v", "va_off"],
    "ifbuf_off_tb": ["ivccg_na", "follower_vce_max_v", "gate_max_v", "cf_max_v"],
}

BLOCKS = {"gm_tb": "gm_stage + linearizer", "gm_compress_tb": "gm_stage + linearizer, large signal",
          "quad_tb": "quad + lo_in + ifbuf", "biasgen_tb": "biasgen",
          "ifbuf_off_tb": "ifbuf off"}


def judge(bench, values):
    """[(figure, value, lowest, highest, why)] of the bench's pass conditions that the values miss."""
    missed = []
    for name, low, high, why in PASS[bench]:
        if name not in values:
            raise BlockError(f"{bench}: its pass condition needs {name}, which the run did not give")
        value = values[name]
        if not math.isfinite(value) or (low is not None and value < low) or (high is not None and value > high):
            missed.append((name, value, low, high, why))
    return missed


def bar(low, high):
    if low is not None and high is not None:
        return f"{low:.4g} to {high:.4g}"
    return f">= {low:.4g}" if low is not None else f"<= {high:.4g}"


def show(name, value):
    if not math.isfinite(value):
        raise BlockError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def run_bench(bench, folder):
    values = BENCHES[bench](folder)
    for name, value in values.items():
        show(name, value)
    missed = judge(bench, values)
    print(f"works = {0 if missed else 1}")
    for name, value, low, high, why in missed:
        print(f"stops: {name} = {value:.4g}, bar {bar(low, high)} ({why})")


# ---- the crossings table, from the figures.txt that blocksim leaves in each run folder

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan)$")


def read_figures(path):
    """({name: value}, [stops lines]) of a figures.txt; an error line, an unparsed line or no works line fails."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"{path} is missing: the run failed (see run.log beside it)")
    values, stops = {}, []
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        if line.startswith("Error:"):
            raise BlockError(line[len("Error:"):].strip())
        if line.startswith("stops: "):
            stops.append(line[len("stops: "):])
            continue
        match = LINE.match(line.strip())
        if not match:
            raise BlockError(f"{path}: unparsed line {line!r}")
        values[match[1]] = float(match[2])
    if values.get("works") not in (0.0, 1.0):
        raise BlockError(f"{path}: no works line")
    if (values["works"] == 1.0) != (not stops):
        raise BlockError(f"{path}: the works line and the stops lines disagree")
    return values, stops


def table_row(bench, corner, folder):
    """(row text, reading) of one run; reading is 'works', 'stops' or 'no reading'."""
    try:
        values, stops = read_figures(Path(folder) / "figures.txt")
    except BlockError as error:
        return f"| {BLOCKS[bench]} ({bench}) | {corner} | - | no reading: {error} |", "no reading"
    shown = ", ".join(f"{name} {values[name]:.4g}" for name in KEY[bench] if name in values)
    reading = "works" if not stops else "stops working: " + "; ".join(stops)
    return f"| {BLOCKS[bench]} ({bench}) | {corner} | {shown} | {reading} |", "works" if not stops else "stops"


def table(root, benches, corners):
    """(markdown table, number of runs with no reading)."""
    lines = ["| block | crossing | figures | reading |", "|---|---|---|---|"]
    unread = 0
    for bench in benches:
        if bench not in BENCHES:
            raise BlockError(f"no block bench {bench}")
        for corner in corners:
            row, reading = table_row(bench, corner, Path(root) / f"{bench}.{corner}")
            lines.append(row)
            unread += reading == "no reading"
    return "\n".join(lines) + "\n", unread


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["table"]:
        parser = argparse.ArgumentParser(prog="python3 -m kaumix.blocks table")
        parser.add_argument("--root", default="build/blocks")
        parser.add_argument("--benches", nargs="+", required=True)
        parser.add_argument("--corners", nargs="+", required=True)
        parser.add_argument("--out")
        args = parser.parse_args(argv[1:])
        try:
            text, unread = table(args.root, args.benches, args.corners)
        except BlockError as error:
            print(f"Error: table: {error}")
            return 1
        print(text, end="")
        if args.out:
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(text)
        if unread:
            print(f"Error: table: {unread} run(s) gave no reading")
            return 1
        return 0
    parser = argparse.ArgumentParser(prog="python3 -m kaumix.blocks", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", required=True, help="the run folder, where the deck wrote its raw files")
    args = parser.parse_args(argv)
    try:
        run_bench(args.bench, args.dir)
    except ERRORS as error:
        print(f"Error: {args.bench}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
