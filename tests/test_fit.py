import math

import numpy as np
import pytest

from kaumix import fit


def test_dac_known_line():
    codes = list(range(16))
    amps = [4e-3 * (1 + 0.02 * (c - 8)) for c in codes]
    i8, step, dev = fit.dac(codes, amps)
    assert i8 == pytest.approx(4e-3, rel=1e-9)
    assert step == pytest.approx(0.02, rel=1e-9)
    assert dev < 1e-9


def test_dac_falling_or_short_fails():
    with pytest.raises(fit.FitError):
        fit.dac([0, 1, 2], [3e-3, 2e-3, 1e-3])
    with pytest.raises(fit.FitError):
        fit.dac([0, 1], [1e-3, 2e-3])
    with pytest.raises(fit.FitError):
        fit.dac([0, 1, 2], [1e-3, float("nan"), 2e-3])


def test_degeneration_known_pair():
    vt, k, r_e = 0.02585, 1.3, 96.0
    gm = lambda i: k / (vt / i + r_e)
    got_k, got_r = fit.degeneration(gm(2e-3), 2e-3, gm(2.3e-3), 2.3e-3, vt)
    assert got_k == pytest.approx(k, rel=1e-9)
    assert got_r == pytest.approx(r_e, rel=1e-9)
    # the two points in the other order give the same pair
    assert fit.degeneration(gm(2.3e-3), 2.3e-3, gm(2e-3), 2e-3, vt) == pytest.approx((k, r_e), rel=1e-9)


def test_degeneration_gm_falling_with_current_fails():
    with pytest.raises(fit.FitError):
        fit.degeneration(12e-3, 2e-3, 11e-3, 2.3e-3, 0.02585)
    with pytest.raises(fit.FitError):
        fit.degeneration(12e-3, 2e-3, 12.1e-3, 2e-3, 0.02585)


def test_pole_known_rc():
    r, c = 440.0, 1.6e-12
    f = 100e6
    z = r / complex(1, 2 * math.pi * f * r * c)
    got_r, tau = fit.pole(complex(r, 0), z, f)
    assert got_r == pytest.approx(r)
    assert tau == pytest.approx(r * c, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.pole(100.0, 120.0, f)


def test_rapp_fit_known_curve_worst_side_kept():
    x = np.linspace(-6e-3, 6e-3, 121)
    y = np.where(x > 0, fit.rapp(x, -400.0, -1.2, 3.0), fit.rapp(x, -400.0, -1.0, 3.0))
    g, vsat, p, err = fit.rapp_fit(x, y)
    assert g == pytest.approx(-400.0, rel=0.02)
    assert abs(vsat) == pytest.approx(1.0, rel=0.02)
    assert p == pytest.approx(3.0, abs=0.3)
    # the sides swapped: still the lower ceiling
    y2 = np.where(x > 0, fit.rapp(x, -400.0, -1.0, 3.0), fit.rapp(x, -400.0, -1.2, 3.0))
    assert abs(fit.rapp_fit(x, y2)[1]) == pytest.approx(1.0, rel=0.02)


def test_rapp_fit_linear_curve_fails():
    x = np.linspace(-1, 1, 41)
    with pytest.raises(fit.FitError):
        fit.rapp_fit(x, 2 * x)
    with pytest.raises(fit.FitError):
        fit.rapp_fit(x[::-1], 2 * x)


def test_compression_point_of_rapp_curve():
    p, vsat = 3.0, 1.0
    x = np.linspace(-10, 10, 4001)
    y = fit.rapp(x, 1.0, vsat, p)
    y1 = fit.compression(x, y)
    # at 1 dB: (u/vsat)^(2p) = 10^(p/10) - 1
    u = vsat * (10 ** (2 * p / 20) - 1) ** (1 / (2 * p))
    assert y1 == pytest.approx(u * 10 ** (-1 / 20), rel=2e-3)
    assert fit.rapp_ceiling(y1, p) == pytest.approx(vsat, rel=2e-3)


def test_compression_picks_lower_side_both_orders():
    x = np.linspace(-10, 10, 2001)
    a = np.where(x > 0, fit.rapp(x, 1.0, 2.0, 3.0), fit.rapp(x, 1.0, 1.0, 3.0))
    b = np.where(x > 0, fit.rapp(x, 1.0, 1.0, 3.0), fit.rapp(x, 1.0, 2.0, 3.0))
    assert fit.compression(x, a) == pytest.approx(fit.compression(x, b), rel=1e-6)
    assert fit.rapp_ceiling(fit.compression(x, a), 3.0) == pytest.approx(1.0, rel=2e-3)


def test_compression_without_compression_fails():
    x = np.linspace(-1, 1, 41)
    with pytest.raises(fit.FitError):
        fit.compression(x, 3 * x)


def test_ceiling_known_knee():
    levels = np.linspace(2.0, 1.2, 9)
    vsats = np.minimum(1.5, 2.0 * (levels - 0.9))
    va, ks, vfl, kh, vh = fit.ceiling(levels, vsats)
    assert va == pytest.approx(1.5)
    assert ks == pytest.approx(2.0, rel=1e-6)
    assert vfl == pytest.approx(0.9, rel=1e-6)
    # no level above the flat top: no ceiling seen there
    assert (kh, vh) == (0.0, 0.0)
    # the same points in the other order
    assert fit.ceiling(levels[::-1], vsats[::-1]) == pytest.approx((va, ks, vfl, kh, vh), rel=1e-6)


def test_ceiling_known_tent():
    # a ceiling that falls on both sides of its top: 3 V/V below, 2.5 V/V above
    levels = np.linspace(2.2, 1.2, 11)
    vsats = np.minimum.reduce([np.full(11, 1.5), 3.0 * (levels - 1.0), 2.5 * (2.7 - levels)])
    va, ks, vfl, kh, vh = fit.ceiling(levels, vsats)
    assert va == pytest.approx(1.5)
    assert (ks, vfl) == pytest.approx((3.0, 1.0), rel=1e-6)
    assert (kh, vh) == pytest.approx((2.5, 2.7), rel=1e-6)
    assert fit.ceiling(levels[::-1], vsats[::-1]) == pytest.approx((va, ks, vfl, kh, vh), rel=1e-6)
    # the sides' slopes unequal the other way round: not swapped
    vsats = np.minimum.reduce([np.full(11, 1.5), 2.5 * (levels - 1.0), 3.0 * (2.6 - levels)])
    assert fit.ceiling(levels, vsats)[1:] == pytest.approx((2.5, 1.0, 3.0, 2.6), rel=1e-6)


def test_ceiling_one_level_above_the_peak_lines_up_with_the_peak():
    va, ks, vfl, kh, vh = fit.ceiling([2.1, 2.0, 1.8, 1.6], [1.2, 1.4, 1.0, 0.6])
    assert (va, ks, vfl) == pytest.approx((1.4, 2.0, 1.3))
    assert (kh, vh) == pytest.approx((2.0, 2.7))


def test_ceiling_barely_falling_uses_lowest_two_levels():
    va, ks, vfl, kh, vh = fit.ceiling([2.0, 1.8, 1.6], [1.5, 1.5, 1.45])
    assert (va, ks) == pytest.approx((1.5, 0.25))
    assert vfl == pytest.approx(1.6 - 1.45 / 0.25)
    assert (kh, vh) == (0.0, 0.0)


def test_ceiling_flat_or_rising_fails():
    with pytest.raises(fit.FitError):
        fit.ceiling([2.0, 1.8, 1.6], [1.5, 1.5, 1.5])
    with pytest.raises(fit.FitError):
        fit.ceiling([2.0, 1.8, 1.6, 1.4], [1.5, 0.5, 0.9, 1.2])
    # the peak at the lowest level: no side below it
    with pytest.raises(fit.FitError):
        fit.ceiling([2.0, 1.8, 1.6], [1.0, 1.2, 1.4])
    with pytest.raises(fit.FitError):
        fit.ceiling([2.0, 1.8, 1.6], [1.0, np.nan, 1.4])


def test_shift_known_bessel_law():
    a = np.geomspace(0.04, 0.3, 7)
    drop = 0.02 * (np.i0(a / 0.1) - 1)
    vk, ak = fit.shift(a, drop, 1.0)
    assert vk == pytest.approx(0.02, rel=0.01)
    assert ak == pytest.approx(0.1, rel=0.01)


def test_shift_rising_level_fails():
    with pytest.raises(fit.FitError):
        fit.shift([0.1, 0.2, 0.3], [-0.01, -0.02, -0.05], 0.05)
    with pytest.raises(fit.FitError):
        fit.shift([0.1, 0.2], [0.01, 0.02], 0.05)


def test_settling_known_tau():
    t = np.linspace(0, 80e-9, 801)
    v = 1.8 - 0.2 * (1 - np.exp(-t / 6e-9))
    assert fit.settling(t, v, 0.0) == pytest.approx(6e-9, rel=0.01)
    # a rising step, the other sign, starting 5 ns later
    t2 = t + 5e-9
    assert fit.settling(t2, 1.0 + 0.3 * (1 - np.exp(-t / 3e-9)), 5e-9) == pytest.approx(3e-9, rel=0.01)


def test_settling_flat_or_garbled_fails():
    t = np.linspace(0, 40e-9, 400)
    with pytest.raises(fit.FitError):
        fit.settling(t, np.ones_like(t), 0.0)
    with pytest.raises(fit.FitError):
        fit.settling(t[:5], t[:5], 0.0)
    with pytest.raises(fit.FitError):
        fit.settling(t, np.full_like(t, np.nan), 0.0)


def test_line_known():
    assert fit.line([1, 2, 3], [2, 4, 6]) == pytest.approx((2.0, 0.0), abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.line([1, 2, 3], [1, 1, 1])


def test_compression_against_given_slope_and_past_floor():
    x = np.linspace(-10, 10, 2001)
    y = fit.rapp(x, 0.5, 1.0, 3.0)
    # against a slope twice its own the curve starts 6 dB down: past the floor
    with pytest.raises(fit.PastFloor):
        fit.compression(x, y, slope=1.0)
    assert fit.compression(x, y, slope=0.5) == pytest.approx(fit.compression(x, y), rel=1e-3)


def test_rapp_fit_with_given_slope_reads_a_low_ceiling():
    # one side clips at a tenth of the other, so low that its own small part is already compressed
    x = np.linspace(-6e-3, 6e-3, 121)
    y = np.where(x > 0, fit.rapp(x, -400.0, -0.15, 3.0), fit.rapp(x, -400.0, -1.5, 3.0))
    g, vsat, p, _ = fit.rapp_fit(x, y, slope=-400.0)
    assert abs(vsat) == pytest.approx(0.15, rel=0.03)
    assert fit.rapp_ceiling(fit.compression(x, y, slope=-400.0), 3.0) == pytest.approx(0.15, rel=0.05)


def test_compression_ignores_an_offset():
    x = np.linspace(-10, 10, 2001)
    y = fit.rapp(x, 1.0, 1.0, 3.0)
    assert fit.compression(x, y + 0.3) == pytest.approx(fit.compression(x, y), rel=1e-6)
    assert fit.rapp_fit(x, y - 0.2, slope=1.0)[1] == pytest.approx(1.0, rel=0.02)
    with pytest.raises(fit.FitError):
        fit.compression(x[x > 0], y[x > 0])
