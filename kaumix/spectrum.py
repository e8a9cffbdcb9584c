"""Tone amplitudes of a transient waveform, over whole periods of a common fundamental."""

import numpy as np


class WindowError(ValueError):
    """The window is not whole periods, or the waveform does not cover it."""


def resample(time, values, start, stop, points_per_period, fundamental):
    """The waveform on an even grid over [start, stop), by linear interpolation (ngspice steps are uneven)."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 2 or time.size != values.size:
        raise WindowError("the waveform needs as many values as times, two at least")
    if np.any(np.diff(time) < 0):
        raise WindowError("the times go backwards")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise WindowError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    periods = (stop - start) * fundamental
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise WindowError(f"window of {periods:g} periods of {fundamental:g} Hz: it must hold whole periods")
    count = int(round(periods)) * points_per_period
    grid = start + np.arange(count) * (stop - start) / count
    return grid, np.interp(grid, time, values)


def tone(time, values, frequency, start, stop, fundamental=None, points_per_period=400):
    """Peak amplitude of the component at frequency, a whole multiple of fundamental, over [start, stop).

    fundamental defaults to frequency. The grid has points_per_period points a fundamental period,
    which must resolve the highest tone of interest (Nyquist)."""
    fundamental = fundamental or frequency
    harmonic = frequency / fundamental
    if abs(harmonic - round(harmonic)) > 1e-9 or round(harmonic) < 0:
        raise WindowError(f"{frequency:g} Hz is no whole multiple of {fundamental:g} Hz")
    if 2 * round(harmonic) >= points_per_period:
        raise WindowError(f"{points_per_period} points a period cannot resolve harmonic {round(harmonic)}")
    grid, samples = resample(time, values, start, stop, points_per_period, fundamental)
    if frequency == 0:
        return float(np.mean(samples))
    phase = 2 * np.pi * frequency * grid
    return float(2 * np.hypot(np.mean(samples * np.cos(phase)), np.mean(samples * np.sin(phase))))


def mean(time, values, start, stop):
    """Time average over [start, stop] of an unevenly stepped waveform (trapezoids)."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise WindowError(f"window {start:g} to {stop:g} s is not inside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


def dbm(peak_volts, ohms):
    """Power in dBm of a sine of that peak amplitude in that resistance."""
    if peak_volts <= 0:
        return float("-inf")
    return float(10 * np.log10(peak_volts ** 2 / (2 * ohms) / 1e-3))
