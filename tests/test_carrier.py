import argparse

import numpy as np
import pytest

from kaumix import figures, post


def test_at_step_picks_the_step_at_that_power_and_refuses_a_missing_one():
    pins = [-24.0 + 2 * k for k in range(13)]
    values = [10.0 + k for k in range(13)]
    assert post.at_step(pins, values, -8.0) == 18.0
    assert post.at_step(pins, values, -24.0) == 10.0
    with pytest.raises(figures.FigureError, match="-9"):
        post.at_step(pins, values, -9.0)


def test_step_currents_read_each_steps_last_if_period():
    args = argparse.Namespace(steps=3, step_ns=60.0, supply="vcc")
    time = np.linspace(0, 180e-9, 18001)
    # the supply's branch current is negative (out of the source): 10, 12 and 15 mA, and a ripple at 1 GHz
    level = np.select([time < 60e-9, time < 120e-9], [10e-3, 12e-3], 15e-3)
    current = -(level + 1e-3 * np.sin(2 * np.pi * 1e9 * time))
    raw = {"time": time, "i(vcc)": current}
    assert post.step_currents(raw, args) == pytest.approx([10.0, 12.0, 15.0], rel=1e-3)
    del raw["i(vcc)"]
    with pytest.raises(Exception):
        post.step_currents(raw, args)
