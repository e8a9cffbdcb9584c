import math
import shutil

import numpy as np
import pytest

from kaumix import figures, model, records

CASES = "tests/cases/records"


def test_emf_and_thermal_voltage():
    # 0 dBm available from 50 ohm: 0.632 V peak differential EMF (p = a^2 / 400)
    assert model.emf(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-9)
    assert model.emf(-20.0) == pytest.approx(math.sqrt(0.4) / 10, rel=1e-9)
    assert model.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert model.thermal_voltage(-40.0) < model.thermal_voltage(85.0)


def test_read_sweep_garbled_fails(tmp_path):
    (tmp_path / "a.txt").write_text("1 2\n3 x\n")
    with pytest.raises(model.ModelError):
        model.read_sweep(tmp_path / "a.txt")
    with pytest.raises(model.ModelError):
        model.read_sweep(tmp_path / "missing.txt")


def test_read_run_known_parameters():
    corner, temp, params = records.read_run(f"{CASES}/run_tt")
    assert (corner, temp) == ("tt", 27.0)
    assert params["KS"] == pytest.approx(2.1512)
    assert list(params) == model.PARAMETERS


def test_read_run_missing_parameter_fails(tmp_path):
    src = f"{CASES}/run_tt"
    (tmp_path / "header.spice").write_text(open(f"{src}/header.spice").read())
    text = "".join(line for line in open(f"{src}/command.log") if not line.startswith("param_va"))
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(records.RecordError):
        records.read_run(tmp_path)
    (tmp_path / "command.log").write_text(text + "param_va = 1.3x\n")
    with pytest.raises(records.RecordError):
        records.read_run(tmp_path)


def _switching(a):
    """Half the fundamental of tanh(a sin x), the share of the RF that lands at the IF (1/pi when hard)."""
    x = np.linspace(0, 2 * np.pi, 20001)[:-1]
    return float(np.mean(np.tanh(a * np.sin(x)) * np.sin(x)) * 2) / 2


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed")
    _, _, params = records.read_run(f"{CASES}/run_tt")
    folder = tmp_path_factory.mktemp("model")
    linear = dict(params, VA=100.0, KS=1e3, DVMAX=1e-6)
    clipped = dict(params, VA=0.5, KS=1e3, DVMAX=1e-6, P=20.0)
    # the same 0.5 V clip, set by the ceiling above the collectors' level alone
    headroom = dict(params, VA=100.0, KS=1e3, DVMAX=1e-6, P=20.0, KH=2.0, VH=params["VCM8"] + 0.25)
    return (params, model.build(folder, linear, "linear"), model.build(folder, clipped, "clipped"),
            model.build(folder, headroom, "headroom"))


def test_model_small_signal_gain_is_its_equation(built):
    p, linear, *_ = built
    pins, outs, icore = model.simulate(linear, 8, dict(pstart=-30.0, pstep=1.0, steps=3, step_ns=40.0))
    g_m = p["K"] / (p["VT"] / (p["I8"] / 2) + p["RE"])
    a_lo = p["KLO"] * model.emf(0.0) / (2 * p["VT"])
    z_if = p["R"] / math.hypot(1, 2 * math.pi * 100e6 * p["TAU_C"])
    # IF amplitude per RF EMF amplitude: g_m, half the switching function's fundamental, the node, the buffer
    v = g_m * _switching(a_lo) * z_if * p["ABUF"]
    a_rf = model.emf(-30.0)
    expect = 10 * math.log10((v * a_rf) ** 2 / 800 / 1e-3)
    assert outs[0] == pytest.approx(expect, abs=0.1)
    assert icore == pytest.approx(p["I8"] * 1e3, rel=1e-6)


def test_model_trim_raises_current_and_gain(built):
    p, linear, *_ = built
    sweep = dict(pstart=-30.0, pstep=1.0, steps=3, step_ns=40.0)
    _, low, i_low = model.simulate(linear, 0, sweep)
    _, high, i_high = model.simulate(linear, 15, sweep)
    assert i_low == pytest.approx(p["I8"] * 1e3 * (1 - 8 * p["STEP"]), rel=1e-6)
    assert i_high == pytest.approx(p["I8"] * 1e3 * (1 + 7 * p["STEP"]), rel=1e-6)
    assert high[0] > low[0]


def test_model_hard_clip_ceiling(built):
    _, _, clipped, headroom = built
    # a sine far past a hard clip at 0.5 V: a square wave of 0.5 V, fundamental 4/pi x 0.5
    square = 10 * math.log10((4 / math.pi * 0.5) ** 2 / 800 / 1e-3)
    for exe in (clipped, headroom):
        pins, outs, _ = model.simulate(exe, 8, dict(pstart=-24.0, pstep=3.0, steps=12, step_ns=40.0))
        assert outs[-1] == pytest.approx(square, abs=0.3)
        _, op, _ = figures.p1db(pins, outs)
        assert op < square


def _rapp_fundamental(x, p):
    """Fundamental amplitude, over the ceiling, of a sine of amplitude x (over the ceiling) through the Rapp law."""
    t = np.linspace(0, 2 * np.pi, 20001)[:-1]
    u = x * np.sin(t)
    v = u / (1 + np.abs(u) ** (2 * p)) ** (1 / (2 * p))
    return float(np.mean(v * np.sin(t)) * 2)


def test_model_sweep_finds_the_rapp_1db_point(built):
    # the clipped model (ceiling 0.5 V, P = 20) on the model's own sweep: its output 1 dB point is the
    # Rapp law's, where the fundamental is 1 dB below linear (-4.06 dBm)
    _, _, clipped, _ = built
    lo, hi = 0.5, 3.0
    for _ in range(60):
        x = (lo + hi) / 2
        lo, hi = (x, hi) if _rapp_fundamental(x, 20.0) / x > 10 ** (-1 / 20) else (lo, x)
    exact = 10 * math.log10((0.5 * _rapp_fundamental(lo, 20.0)) ** 2 / 800 / 1e-3)
    pins, outs, _ = model.simulate(clipped, 8)
    assert pins[1] - pins[0] <= 0.25
    _, op, _ = figures.p1db(pins, outs)
    assert op == pytest.approx(exact, abs=0.15)
