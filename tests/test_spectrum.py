import numpy as np
import pytest

from kaumix import spectrum


def uneven_time(stop, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 8e-12, int(stop / 4e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + 1e-9]


def test_tone_amplitudes_known():
    time = uneven_time(40e-9)
    wave = 0.3 * np.sin(2 * np.pi * 100e6 * time + 0.4) + 0.05 * np.cos(2 * np.pi * 900e6 * time) + 0.7
    assert spectrum.tone(time, wave, 100e6, 20e-9, 40e-9) == pytest.approx(0.3, rel=2e-3)
    assert spectrum.tone(time, wave, 900e6, 20e-9, 40e-9, 100e6) == pytest.approx(0.05, rel=5e-3)
    assert spectrum.tone(time, wave, 1e9, 20e-9, 40e-9, 100e6) < 1e-3
    assert spectrum.tone(time, wave, 0, 20e-9, 40e-9, 100e6) == pytest.approx(0.7, rel=1e-3)


def test_window_must_hold_whole_periods():
    time = uneven_time(40e-9)
    with pytest.raises(spectrum.WindowError):
        spectrum.tone(time, np.sin(time), 100e6, 20e-9, 35e-9)


def test_window_outside_run_fails():
    time = uneven_time(20e-9)
    with pytest.raises(spectrum.WindowError):
        spectrum.tone(time, np.sin(time), 100e6, 20e-9, 40e-9)


def test_mean_and_dbm():
    time = np.array([0, 1e-9, 2e-9, 4e-9])
    assert spectrum.mean(time, np.array([0, 2, 2, 2]), 0, 4e-9) == pytest.approx(1.75)
    # 0.6325 V peak in 400 ohm is 0.5 mW: -3 dBm.
    assert spectrum.dbm(0.6325, 400) == pytest.approx(-3.0, abs=0.01)
