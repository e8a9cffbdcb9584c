import numpy as np
import pytest

from kaumix import figures, post


def test_states_span_from_one_end_to_the_next():
    found = post.states(["iref_absent_en:560", "iref_absent:760", "off:960"], 960e-9)
    assert [name for name, *_ in found] == ["iref_absent_en", "iref_absent", "off"]
    assert found[1][1:] == pytest.approx((560e-9, 760e-9))
    assert found[0][1] == 0.0


@pytest.mark.parametrize("specs", [["a:500", "b:400"],        # out of order
                                    ["a:500", "b:1500"],       # past the run's end
                                    ["a500"], ["a:x"], []])
def test_states_refuse_garbled_or_misordered(specs):
    with pytest.raises(figures.FigureError):
        post.states(specs, 1000e-9)


def supply(levels, span=20e-9):
    """The supply's branch current (negative: out of the source) holding each level for one span."""
    time = np.linspace(0, span * len(levels), 20 * len(levels) + 1)
    current = np.array([-levels[min(int(t / span), len(levels) - 1)] for t in time])
    return time, current


def test_settled_current_reads_the_last_span_and_passes_a_falling_tail():
    time, current = supply([5e-6, 0.30e-6, 0.20e-6])
    now, before = post.settled_current(time, current, time[-1], 20e-9, "off")
    assert now == pytest.approx(0.20e-6, rel=0.05)
    assert before == pytest.approx(0.30e-6, rel=0.05)


def test_settled_current_fails_a_rising_current_either_way_round():
    time, current = supply([0.0, 0.20e-6, 0.30e-6])
    with pytest.raises(figures.FigureError, match="rose"):
        post.settled_current(time, current, time[-1], 20e-9, "off")
    # a rise under 2 nA is settled
    time, current = supply([0.0, 1.0e-9, 2.5e-9])
    assert post.settled_current(time, current, time[-1], 20e-9, "off")[0] == pytest.approx(2.5e-9, rel=0.1)
