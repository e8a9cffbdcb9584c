import numpy as np
import pytest

from kaumix import stability

T = np.arange(-5e-9, 60e-9, 5e-12)
ON = T >= 0
TP = np.clip(T, 0, None)
FAST = ON * np.exp(-TP / 0.3e-9) * np.cos(2 * np.pi * 5e9 * T)


def test_slow_ring_that_a_high_pass_would_hide_fails():
    # Fast peak 1 and a 100 MHz ring of 0.08 still there at 20 ns: about 22 dB, not 40.
    ring = ON * 0.08 * np.exp(-TP / 200e-9) * np.sin(2 * np.pi * 100e6 * T)
    assert stability.decay_db(T, FAST + ring, 0) < 25


def test_first_order_tail_is_settling():
    tail = ON * 0.3 * np.exp(-TP / 30e-9)
    assert stability.decay_db(T, FAST + tail, 0) > 60


def test_ring_dying_by_40_db_passes_and_at_30_db_fails():
    def ring(db_at_20ns):
        tau = 20e-9 / (db_at_20ns / 20 * np.log(10))
        return ON * np.exp(-TP / tau) * np.sin(2 * np.pi * 1.5e9 * T)
    assert stability.decay_db(T, ring(46), 0) > 40
    assert stability.decay_db(T, ring(34), 0) < 40


def test_short_record_and_no_response_fail():
    with pytest.raises(stability.DecayError):
        stability.decay_db(T[T < 30e-9], FAST[T < 30e-9], 0)
    with pytest.raises(stability.DecayError):
        stability.decay_db(T, np.zeros_like(T), 0)


def test_peak_of_a_kick():
    assert stability.peak(T, 0.5 + FAST * 0.2, 0) == pytest.approx(0.2, rel=0.05)
    with pytest.raises(stability.DecayError):
        stability.peak(T[T > 0], FAST[T > 0], 0)


def test_a_later_kick_stays_out_of_the_fit():
    t = np.arange(-5e-9, 120e-9, 5e-12)
    tail = (t >= 0) * 0.3 * np.exp(-np.clip(t, 0, None) / 6e-9)
    second = (t >= 60e-9) * 0.5 * np.exp(-np.clip(t - 60e-9, 0, None) / 2e-9)
    assert stability.decay_db(t, tail + second, 0) > 50


def test_three_bias_tails_are_settling():
    # a kick on a bias line that reaches the output through three lines of 0.65, 3 and 6.6 ns: two
    # exponentials leave about 35 dB of it, three fit it out (about 70 dB)
    tails = ON * (np.exp(-TP / 0.65e-9) - 1.5 * np.exp(-TP / 3e-9) + 0.6 * np.exp(-TP / 6.6e-9))
    assert stability.decay_db(T, tails, 0) > 60


def test_tails_between_grid_taus_are_fitted_out():
    # three first-order tails whose taus fall between the grid's points (4.1, 13.7, 61 ns): settling,
    # not ringing; the coarse grid alone left a remainder that read near 40 dB
    tail = ON * (0.3 * np.exp(-TP / 4.1e-9) - 0.05 * np.exp(-TP / 13.7e-9) + 0.01 * np.exp(-TP / 61e-9))
    assert stability.decay_db(T, FAST + tail, 0) > 60
