"""Decay of the response to a current kick.

The response less its level before the kick is fitted, from 1 ns after the kick to 20 ns past the
judged window (later kicks in the same record stay out of it), by a constant plus at most three real
exponentials (non-oscillating bias tails, which are settling and not rings: a bias line's kick reaches the
IF through node A on each side, VBQ and VCQ, each with a time constant of its own); what the fit leaves is
judged at every frequency. The figure is the fast peak of the response over the largest remainder in
the window that starts `within` after the kick and lasts 10 ns (a whole period of 100 MHz), in dB."""

import itertools
import math

import numpy as np

TAUS = np.geomspace(0.3e-9, 10e-6, 28)
STEP = 20e-12
JUDGED = 10e-9
# the highest ring that the kicks excite (doc/timestep.md: VBQ to the IF output, balanced hold, fast_hot,
# Q 1.4); bench/stability.sp's step must read a ring there within 1 dB (tests/test_stability.py)
RING_HZ = 1.4e9


class DecayError(ValueError):
    """The record is too short, or the kick moved nothing."""


def _fit(t, r, taus):
    basis = np.column_stack([np.ones_like(t), *(np.exp(-t / tau) for tau in taus)])
    coefficients, *_ = np.linalg.lstsq(basis, r, rcond=None)
    model = basis @ coefficients
    return float(np.sum((r - model) ** 2)), model


def _tail_fit(t, r, passes=4, points=21):
    """Least-squares fit of r(t) by c + up to three terms a_k exp(-t/tau_k): the best taus from TAUS,
    then each tau refined in turn within one grid step either side. A tail whose tau falls between
    two grid points would otherwise leave a remainder of a few % of itself, and the judged figure
    would move with nanovolts of the tail."""
    best, fit, chosen = math.inf, np.zeros_like(r), []
    columns = {tau: np.exp(-t / tau) for tau in TAUS}
    for count in (1, 2, 3):
        for taus in itertools.combinations(TAUS, count):
            basis = np.column_stack([np.ones_like(t), *(columns[tau] for tau in taus)])
            coefficients, *_ = np.linalg.lstsq(basis, r, rcond=None)
            model = basis @ coefficients
            error = float(np.sum((r - model) ** 2))
            if error < best:
                best, fit, chosen = error, model, list(taus)
    step = TAUS[1] / TAUS[0]
    for _ in range(passes):
        for k in range(len(chosen)):
            for factor in np.geomspace(1 / step, step, points):
                trial = chosen.copy()
                trial[k] = chosen[k] * factor
                error, model = _fit(t, r, trial)
                if error < best:
                    best, fit, chosen = error, model, trial
    return fit


def peak(time, volts, kick, within=20e-9):
    """The largest move of the response from its level before the kick, in the first within/2."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    before = (time >= kick - 2e-9) & (time < kick)
    after = (time >= kick) & (time <= kick + within / 2)
    if not before.any() or not after.any():
        raise DecayError("the record does not cover the kick")
    return float(np.max(np.abs(volts[after] - np.mean(volts[before]))))


def decay_db(time, volts, kick, within=20e-9):
    """dB by which the response to a kick at time kick falls within `within` (see the module)."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.size < 10 or time.size != volts.size:
        raise DecayError("the record needs ten points at least, a value for each time")
    if time[0] > kick - 2e-9:
        raise DecayError("the record must start 2 ns before the kick at least")
    end = kick + within + JUDGED + 20e-9
    if time[-1] < end - 1e-15:
        raise DecayError(f"the record ends at {time[-1]:g} s; it must reach {end:g} s (20 ns past the judged window)")
    before = (time >= kick - 2e-9) & (time < kick)
    if not before.any():
        raise DecayError("no point in the 2 ns before the kick")
    base = float(np.mean(volts[before]))
    grid = np.arange(kick, end, STEP)
    r = np.interp(grid, time, volts) - base
    t = grid - kick
    peak = float(np.max(np.abs(r[t <= within / 2])))
    if peak < 1e-9:
        raise DecayError(f"the kick moved the node by {peak:g} V only")
    fitted = t >= 1e-9
    remainder = r[fitted] - _tail_fit(t[fitted], r[fitted])
    tf = t[fitted]
    judged = np.abs(remainder[(tf >= within) & (tf <= within + JUDGED)])
    level = float(judged.max())
    return 200.0 if level == 0 else float(min(200.0, 20 * np.log10(peak / level)))
