import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kaumix import raw as rawfile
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


# The bench's step against the highest ring that it must see: a parallel tank at stability.RING_HZ on a
# DC level, kicked and run as bench/stability.sp runs (its tran line and first kick, signoff's options),
# read by the same measurement, against the same measurement of the tank's exact response.
ROOT = Path(__file__).resolve().parent.parent
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(word):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", word.lower())
    assert match, f"{word!r} is not a time"
    return float(match[1]) * UNITS[match[2]]


def bench_settings():
    text = (ROOT / "bench" / "stability.sp").read_text()
    trans = re.findall(r"(?mi)^\s*tran\s+(.*?)\s*$", text)
    assert len(trans) == 2 and len(set(trans)) == 1, f"the two runs' tran lines: {trans}"
    tstep, _, tstart, tmax = trans[0].split()
    assert seconds(tstart) == 0
    kick = re.search(r"(?mi)^ik1\s+\S+\s+\S+\s+(pulse\(([^)]*)\))\s*$", text)
    assert kick, "no kick ik1 in bench/stability.sp"
    v1, v2, delay, rise, fall, width = (seconds(w) for w in kick[2].split()[:6])
    options = tomllib.loads((ROOT / "signoff" / "kaumix.toml").read_text())["spice"]["options"]
    return tstep, seconds(tmax), kick[1], (v2 - v1, delay, rise, width, fall), options


def tank_response(time, f0, alpha, cap, kick):
    """Exact voltage of a parallel RLC (L and R to AC ground) driven by the trapezoidal current kick:
    the sum of its impulse responses, (1/C) Re[(1 + j alpha/wd) exp(p (t - tau))], over the kick's
    samples tau before t."""
    amp, delay, rise, width, fall = kick
    wd = math.sqrt((2 * math.pi * f0) ** 2 - alpha ** 2)
    p = complex(-alpha, wd)
    dt = 0.05e-12
    tau = np.arange(delay, delay + rise + width + fall, dt) + dt / 2
    current = amp * np.interp(tau, np.cumsum([delay, rise, width, fall]), [0, 1, 1, 0])
    held = np.concatenate([[0], np.cumsum(current * dt * np.exp(-p * tau))])[np.searchsorted(tau, time)]
    return np.real((1 + 1j * alpha / wd) * np.exp(p * time) * held) / cap


def test_bench_step_reads_the_highest_ring_within_1_db(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: the bench's step cannot be checked"
    tstep, tmax, pulse, kick, options = bench_settings()
    delay = kick[1]
    f0, level, cap, dc = stability.RING_HZ, 40.0, 1e-12, 2.0
    alpha = level / (20 * math.log10(math.e)) / 20e-9      # the envelope falls 40 dB in 20 ns
    w0 = 2 * math.pi * f0
    stop = delay + 20e-9 + stability.JUDGED + 20e-9 + 1e-9
    (tmp_path / "tank.sp").write_text("\n".join([
        f"* tank at {f0:g} Hz, Q {w0 / (2 * alpha):.3g}", f".options {options}", f"vb b 0 dc {dc:g}",
        f"lt b n {1 / (w0 ** 2 * cap):.9e}", f"rt b n {1 / (2 * alpha * cap):.9e}", f"ct n 0 {cap:g}",
        f"ik 0 n {pulse}", ".control", f"tran {tstep} {stop:.6g} 0 {tmax:g}", "write tank.raw v(n)", ".endc",
        ".end", ""]))
    done = subprocess.run([ngspice, "-b", "tank.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?mi)^\s*error|too small", log), log
    run = rawfile.read(tmp_path / "tank.raw")
    time, volts = run["time"], run["v(n)"]
    # the judged window ran at the bench's largest step, where gear's damping is the most
    inside = (time[1:] > delay + 20e-9) & (time[1:] < delay + 20e-9 + stability.JUDGED)
    assert np.median(np.diff(time)[inside]) == pytest.approx(tmax, rel=0.05)
    exact_t = np.arange(0, stop, 1e-12)
    exact = stability.decay_db(exact_t, dc + tank_response(exact_t, f0, alpha, cap, kick), delay)
    # the measurement reads a pure ring at or below its envelope's fall (the safe side), by a few dB
    assert level - 3 < exact <= level + 0.5
    assert stability.decay_db(time, volts, delay) == pytest.approx(exact, abs=1.0)
