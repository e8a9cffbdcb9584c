"""Fits of the real-number model's parameters to block simulations (kaumix/model.py runs them).

Each fit takes the figures of one block run and returns the parameters of one law of the model
(model/*.sv); each raises FitError on an input that can't give them."""

import math

import numpy as np


class FitError(ValueError):
    """A block run's figures can't give the parameter: too few points, a wrong sign, no fit."""


class PastFloor(FitError):
    """A transfer curve compressed from its first point on: the run is past the clipping floor."""


def _finite(name, *arrays):
    for array in arrays:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise FitError(f"{name}: an empty input or one that is not a number")


def dac(codes, amps, nominal=8):
    """(I at the nominal code, relative step a code) of the line I = I8 (1 + step (code - 8)), least
    squares over every code, and the largest departure from it relative to I8."""
    c, i = np.asarray(codes, float), np.asarray(amps, float)
    _finite("dac", c, i)
    if c.size < 3 or c.size != i.size:
        raise FitError("dac: three codes at least, a current for each")
    slope, at = np.polyfit(c - nominal, i, 1)
    if at <= 0 or slope <= 0:
        raise FitError(f"dac: the current must be positive and rise with the code ({at:g} A, {slope:g} A a code)")
    return float(at), float(slope / at), float(np.max(np.abs(i - (at + slope * (c - nominal)))) / at)


def degeneration(gm_low, i_low, gm_high, i_high, vt):
    """(k, R_E) of a degenerated pair's transconductance, gm = k / (VT / I_side + R_E), from its value
    at two side currents."""
    if not (gm_low > 0 and gm_high > 0 and i_low > 0 and i_high > 0 and vt > 0):
        raise FitError("degeneration: transconductances, currents and VT must be positive")
    if math.isclose(i_low, i_high, rel_tol=1e-3):
        raise FitError("degeneration: the two currents must differ")
    # k = gm (VT / I + R_E) at both: solve the two for R_E
    r_e = (gm_high * vt / i_high - gm_low * vt / i_low) / (gm_low - gm_high)
    k = gm_low * (vt / i_low + r_e)
    if k <= 0 or r_e < 0:
        raise FitError(f"degeneration: no positive fit (k {k:g}, R_E {r_e:g} ohm): gm must rise with current, less than in proportion")
    return float(k), float(r_e)


def pole(z_dc, z_f, frequency):
    """(R, tau) of a node R || C from its impedance magnitude at DC and at one frequency."""
    r, z = abs(z_dc), abs(z_f)
    if not (r > 0 and z > 0 and frequency > 0):
        raise FitError("pole: the impedances and the frequency must be positive")
    if z >= r:
        raise FitError(f"pole: |Z| at {frequency:g} Hz ({z:g} ohm) is not below its DC value ({r:g} ohm)")
    return float(r), float(math.sqrt((r / z) ** 2 - 1) / (2 * math.pi * frequency))


def _sides(name, x, y):
    """The two polarities of a transfer curve through x = 0, each (x, y) with |x| rising, y taken
    about its value at x = 0 (an offset is not compression)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    _finite(name, x, y)
    if x.size != y.size or np.any(np.diff(x) <= 0):
        raise FitError(f"{name}: x must rise, with a y for each")
    if not x[0] < 0 < x[-1]:
        raise FitError(f"{name}: the curve must run through x = 0")
    y = y - np.interp(0.0, x, y)
    out = []
    for keep in (x > 0, x < 0):
        if np.count_nonzero(keep) < 5:
            raise FitError(f"{name}: five points at least on each side of zero")
        order = np.argsort(np.abs(x[keep]))
        out.append((x[keep][order], y[keep][order]))
    return out


def rapp(x, g, vsat, p):
    """The Rapp law: y = g x / (1 + |g x / vsat|^(2p))^(1/(2p))."""
    u = g * np.asarray(x, float)
    return u / (1 + np.abs(u / vsat) ** (2 * p)) ** (1 / (2 * p))


def _rapp_side(x, y, g=None):
    """(g, vsat, p) of one polarity of a transfer curve, x and y of one sign, |x| rising; g from the
    small part unless given."""
    if g is None:
        small = np.abs(y) <= 0.25 * np.max(np.abs(y))
        if np.count_nonzero(small) < 2:
            raise FitError("rapp: fewer than two points in the small-signal part of the curve")
        g = float(np.sum(x[small] * y[small]) / np.sum(x[small] ** 2))
    top = float(np.max(np.abs(y)))
    if abs(g * x[-1]) < 1.2 * top:
        raise FitError(f"rapp: the curve does not clip (it reaches {top:g}, {abs(g * x[-1]):g} if it were linear)")
    best = None
    for p in np.arange(0.5, 20.01, 0.1):
        for vsat in np.linspace(0.5 * top, 2.0 * top, 301):
            err = float(np.sqrt(np.mean((rapp(x, g, vsat * np.sign(g), p) - y) ** 2)))
            if best is None or err < best[0]:
                best = (err, vsat, float(p))
    return g, best[1], best[2], best[0]


def rapp_fit(x, y, slope=None):
    """(g, vsat, p, rms error) of the Rapp law through a transfer curve y(x) that runs through zero
    into clipping at both ends (small-signal slope g given, or each side's own): each polarity fitted
    alone, the one that clips lower kept."""
    sides = [_rapp_side(xs, ys, slope) for xs, ys in _sides("rapp", x, y)]
    return min(sides, key=lambda side: side[1])


ONE_DB = 10 ** (-1 / 20)


def _compression_side(x, y, g=None):
    """Output at which y / (g x) first falls 1 dB, one polarity, |x| rising; g from the small part
    unless given."""
    if g is None:
        small = np.abs(y) <= 0.25 * np.max(np.abs(y))
        if np.count_nonzero(small) < 2:
            raise FitError("compression: fewer than two points in the small-signal part of the curve")
        g = float(np.sum(x[small] * y[small]) / np.sum(x[small] ** 2))
    ratio = y / (g * x)
    below = np.nonzero(ratio <= ONE_DB)[0]
    if below.size == 0:
        raise FitError(f"compression: the curve does not compress by 1 dB (it falls to {ratio.min():.3f} of linear)")
    k = int(below[0])
    if k == 0:
        raise PastFloor("compression: the curve is compressed at its first point")
    f = (ratio[k - 1] - ONE_DB) / (ratio[k - 1] - ratio[k])
    return float(abs(y[k - 1] + f * (y[k] - y[k - 1])))


def compression(x, y, slope=None):
    """The smaller magnitude of output, of the two polarities, at which a transfer curve y(x), taken
    about its value at x = 0, has fallen 1 dB below its small-signal line (of the slope given, or its
    own)."""
    sides = [_compression_side(xs, ys, slope) for xs, ys in _sides("compression", x, y)]
    return min(sides)


def rapp_ceiling(y1db, p):
    """vsat of the Rapp law of smoothness p whose output is y1db where it has compressed 1 dB."""
    if not (y1db > 0 and p > 0):
        raise FitError("rapp_ceiling: the 1 dB output and p must be positive")
    return float(y1db / (ONE_DB * (ONE_DB ** (-2 * p) - 1) ** (1 / (2 * p))))


def ceiling(levels, vsats, share=0.9):
    """(VA, KS, VFL, KH, VH) of vsat = min(VA, KS (level - VFL), KH (VH - level)): a fixed ceiling, one
    that falls with the level below the levels of the largest vsat, and one that falls as the level
    rises above them. VA is the largest vsat. Each side's line is fitted to its points under share VA,
    or, where fewer fall that far, to the two farthest out of its points and the peak's. With no level
    above the peak's, no ceiling was seen there: KH = VH = 0."""
    lv, vs = np.asarray(levels, float), np.asarray(vsats, float)
    _finite("ceiling", lv, vs)
    if lv.size != vs.size or lv.size < 3:
        raise FitError("ceiling: three levels at least, a vsat for each")
    top = float(vs.max())
    peak = np.nonzero(np.isclose(vs, top, rtol=1e-9, atol=0))[0]
    fits = []
    for side, at in ((lv < lv[peak].min(), lv[peak].min()), (lv > lv[peak].max(), lv[peak].max())):
        if not side.any():
            fits.append(None)
            continue
        points = np.nonzero(side & (vs < share * top))[0]
        if points.size < 2:
            points = np.append(np.nonzero(side)[0], peak[lv[peak] == at][0])
            points = points[np.argsort(np.abs(lv[points] - at))[::-1][:2]]
        fits.append(line(lv[points], vs[points]))
    if fits[0] is None:
        raise FitError("ceiling: no level below the largest ceiling's")
    ks, vfl = fits[0]
    if ks <= 0:
        raise FitError("ceiling: the ceiling must fall with the level below its peak")
    if fits[1] is None:
        return top, ks, vfl, 0.0, 0.0
    slope, vh = fits[1]
    if slope >= 0:
        raise FitError("ceiling: the ceiling must fall as the level rises above its peak")
    return top, ks, vfl, -slope, vh


def line(x, y):
    """(slope, value where the line is zero) of y = slope (x - x0), least squares."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    _finite("line", x, y)
    if x.size < 2 or x.size != y.size:
        raise FitError("line: two points at least, a y for each")
    slope, at = np.polyfit(x, y, 1)
    if abs(slope) * np.ptp(x) <= 1e-9 * max(float(np.max(np.abs(y))), 1e-30):
        raise FitError("line: the slope is zero")
    return float(slope), float(-at / slope)


def shift(amps, drops, top):
    """(V_K, A_K) of the active bias's pull on the collectors' level, drop = V_K (I0(A / A_K) - 1)
    (the rectified current of a junction driven at A, the modified Bessel law), least squares over
    the steps given; top is the largest drop that the run saw (the model's ceiling on it)."""
    a, d = np.asarray(amps, float), np.asarray(drops, float)
    _finite("shift", a, d)
    if a.size < 3 or a.size != d.size or np.any(a <= 0):
        raise FitError("shift: three positive amplitudes at least, a drop for each")
    if d[-1] <= 0 or top <= 0:
        raise FitError("shift: the collectors' level must fall under drive")
    best = None
    for ak in np.geomspace(a.max() / 50, a.max() * 5, 2001):
        basis = np.i0(a / ak) - 1
        vk = float(np.sum(basis * d) / np.sum(basis ** 2))
        err = float(np.sum((vk * basis - d) ** 2))
        if vk > 0 and (best is None or err < best[0]):
            best = (err, vk, float(ak))
    if best is None:
        raise FitError("shift: no positive fit")
    return best[1], best[2]


def settling(times, values, start):
    """Time constant of a settling step: the time from start at which the waveform has covered
    1 - 1/e of its way to its end (the mean of its last tenth), interpolated between samples."""
    t, v = np.asarray(times, float), np.asarray(values, float)
    _finite("settling", t, v)
    if t.size < 10 or t.size != v.size or np.any(np.diff(t) <= 0):
        raise FitError("settling: ten points at least, in rising time")
    end = float(np.mean(v[-max(1, t.size // 10):]))
    way = (v - v[0]) / (end - v[0]) if end != v[0] else None
    if way is None or abs(end - v[0]) <= 1e-9 * max(abs(end), 1e-30):
        raise FitError("settling: the waveform does not move")
    target = 1 - math.exp(-1)
    k = int(np.argmax(way >= target))
    if way[k] < target:
        raise FitError("settling: the waveform does not settle")
    if k == 0:
        return float(max(t[0] - start, 0.0))
    f = (target - way[k - 1]) / (way[k] - way[k - 1])
    return float(t[k - 1] + f * (t[k] - t[k - 1]) - start)
