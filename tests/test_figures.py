import math

import numpy as np
import pytest

from kaumix import figures, netlist

TEXT = """
.subckt quad c e vss
xq1 c b e vss npn13G2 Nx=2
.ends
.subckt gm_stage c vss
xq2 c b e vss npn13G2 Nx=4
.ends
.subckt biasgen a vss
xm1 a a vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xm2 a g vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
xa c1 e1 0 quad
xb e1 0 gm_stage
xc a 0 biasgen
"""


def run(time, **waves):
    data = {"time": np.asarray(time, float)}
    data.update({f"v({name})": np.asarray(value, float) for name, value in waves.items()})
    return data


def test_vce_by_class_known_and_ordered():
    devices = netlist.devices([TEXT])
    time = [0, 1, 2]
    # quad Vce: c1 - e1 = 1.0, 1.3, 0.8; gm Vce: e1 - xb.e = 0.5, 0.2, 0.9
    raw = run(time, c1=[2.0, 2.0, 2.0], e1=[1.0, 0.7, 1.2], **{"xb.e": [0.5, 0.5, 0.3], "xa.b": [0, 0, 0], "xb.b": [0, 0, 0]})
    found = figures.vce_by_class(raw, devices, 0, 2)
    assert found["quad"] == pytest.approx((0.8, 1.3))
    assert found["gm"] == pytest.approx((0.2, 0.9))
    # Only the window counts.
    assert figures.vce_by_class(raw, devices, 0, 1)["quad"] == pytest.approx((1.0, 1.3))


def test_vce_missing_vector_fails():
    devices = netlist.devices([TEXT])
    with pytest.raises(figures.FigureError):
        figures.vce_by_class(run([0, 1], c1=[1, 1]), devices, 0, 1)


def test_mos_largest_picks_worst_pair_either_order():
    devices = netlist.devices([TEXT])
    base = {"xc.g": [0.2, 0.2]}
    first = run([0, 1], a=[1.0, 1.4], **base)
    second = run([0, 1], a=[1.4, 1.0], **base)
    for raw in (first, second):
        value, where = figures.mos_largest(raw, devices, "lv_mos", 0, 1)
        assert value == pytest.approx(1.4)
        assert where == "xc.xm1 d-s"
    # a gate below VSS makes xm2's drain-gate pair the worst, and the figure names it
    value, where = figures.mos_largest(run([0, 1], a=[1.0, 1.4], **{"xc.g": [-0.5, 0.2]}), devices, "lv_mos", 0, 1)
    assert (value, where) == (pytest.approx(1.5), "xc.xm2 d-g")
    with pytest.raises(figures.FigureError):
        figures.mos_largest(first, devices, "hv_mos", 0, 1)


def test_p1db_known_compression():
    pins = np.arange(-24.0, 2.0, 2.0)
    # Gain 8 dB, compressing smoothly: output = P_sat-limited (Rapp model, p=2) so the 1 dB point is known.
    vin = 10 ** (pins / 20)
    vsat = 10 ** (0 / 20)
    gain = 10 ** (8 / 20)
    vout = gain * vin / (1 + (gain * vin / vsat) ** 4) ** 0.25
    pouts = 20 * np.log10(vout)
    ip, op, small = figures.p1db(pins, pouts)
    # Rapp p=2: 1 dB compression where (1 + x^4)^(1/4) = 10^(1/20): x = 0.7006 of vsat at the output's linear value.
    x = ((10 ** (1 / 20)) ** 4 - 1) ** 0.25
    assert small == pytest.approx(8.0, abs=0.01)
    assert ip == pytest.approx(20 * math.log10(x * vsat / gain), abs=0.2)
    assert op == pytest.approx(ip + small - 1, abs=1e-9)


def test_p1db_needs_compression_and_rising_steps():
    with pytest.raises(figures.FigureError):
        figures.p1db([-20, -18, -16], [-12, -10, -8])
    with pytest.raises(figures.FigureError):
        figures.p1db([-16, -18, -20], [-8, -10, -12])
    with pytest.raises(figures.FigureError):
        figures.p1db([-20, -18, -16], [-12, float("nan"), -8])


def test_available_power_amplitude():
    # -30 dBm from 50 ohm differential: 10 mV a half; 0 dBm: 0.316 V a half.
    assert figures.available_dbm_to_half_amplitude(-30) == pytest.approx(0.01, rel=1e-6)
    assert figures.available_dbm_to_half_amplitude(0) == pytest.approx(0.3162, rel=1e-3)


def test_supply_power_sign():
    raw = {"time": np.array([0.0, 1.0]), "i(vcc)": np.array([-0.01, -0.01])}
    assert figures.supply_mw(raw, "vcc", 3.3, 0, 1) == pytest.approx(33.0)


def test_vce_min_conducting_skips_cut_off_instants():
    devices = netlist.devices([TEXT])
    time = [0, 1, 2, 3]
    # quad Vce 1.0, 0.2, 0.6, 0.9; its current 2, 0.1, 2, 2 mA: the 0.2 V instant is cut off
    raw = run(time, c1=[2.0, 2.0, 2.0, 2.0], e1=[1.0, 1.8, 1.4, 1.1], **{"xa.b": [0] * 4, "xb.b": [0] * 4, "xb.e": [0] * 4})
    raw["i(@q.xa.xq1.qnpn13g2[ic])"] = np.array([2e-3, 1e-4, 2e-3, 2e-3])
    assert figures.vce_min_conducting(raw, devices, "quad", 0, 3) == pytest.approx(0.6)
    # the same low Vce while conducting is found
    raw["i(@q.xa.xq1.qnpn13g2[ic])"] = np.array([2e-3, 2e-3, 2e-3, 1e-4])
    assert figures.vce_min_conducting(raw, devices, "quad", 0, 3) == pytest.approx(0.2)


def test_vce_min_conducting_needs_current_and_class():
    devices = netlist.devices([TEXT])
    raw = run([0, 1], c1=[2, 2], e1=[1, 1], **{"xa.b": [0, 0], "xb.b": [0, 0], "xb.e": [0, 0]})
    with pytest.raises(figures.FigureError):
        figures.vce_min_conducting(raw, devices, "quad", 0, 1)
    raw["i(@q.xa.xq1.qnpn13g2[ic])"] = np.array([0.0, 0.0])
    with pytest.raises(figures.NotConducting):
        figures.vce_min_conducting(raw, devices, "quad", 0, 1)
    # leakage alone (nA) is off, not conducting
    raw["i(@q.xa.xq1.qnpn13g2[ic])"] = np.array([2e-9, 3e-9])
    with pytest.raises(figures.NotConducting):
        figures.vce_min_conducting(raw, devices, "quad", 0, 1)
    with pytest.raises(figures.FigureError):
        figures.vce_min_conducting(raw, devices, "qc", 0, 1)


def test_sense_devices_have_their_own_class():
    text = """
.subckt linearizer c b e sc vss
xq1 c b e vss npn13G2 Nx=5
xqs1 sc e se vss npn13G2 Nx=1
.ends
xl c1 b1 e1 s1 0 linearizer
"""
    devices = netlist.devices([text])
    classes = {d.path: figures.hbt_class(d) for d in devices}
    assert classes == {"xl.xq1": "qc", "xl.xqs1": "sense"}
    # the extracted names keep the leaf prefix
    assert figures.SENSE_DEVICE.search("xdut.xcore.xlin_xqs3")
    assert not figures.SENSE_DEVICE.search("xdut.xcore.xlin_xq1")
    # a renumbered sense device is known by its emitter net
    renumbered = netlist.Device("xdut.xcore.x51", "npn13g2", "linearizer", {"c": "sc", "b": "e", "e": "xdut.xcore.xlin_sep", "s": "0"})
    assert figures.hbt_class(renumbered) == "sense"
    compensator = netlist.Device("xdut.xcore.xlin_xq1", "npn13g2", "linearizer", {"c": "vcq", "b": "a", "e": "xdut.xcore.xlin_eqp", "s": "0"})
    assert figures.hbt_class(compensator) == "qc"


def test_gain_rise_known_expansion_only_below_compression():
    pins = [-20, -18, -16, -14, -12, -10]
    # gain 10, 10.1, 10.6 (+0.6), 9.5, 8.5, 7: compression between -14 and -12
    pouts = [p + g for p, g in zip(pins, [10, 10.1, 10.6, 9.5, 8.5, 7])]
    assert figures.gain_rise_db(pins, pouts) == pytest.approx(0.6)
    # a gain that only falls has no rise
    flat = [p + g for p, g in zip(pins, [10, 10, 9.9, 9.5, 8.5, 7])]
    assert figures.gain_rise_db(pins, flat) == pytest.approx(0.0)
    with pytest.raises(figures.FigureError):
        figures.gain_rise_db(pins, [p + 10 for p in pins])
