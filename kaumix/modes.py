"""Figures of the power modes: the off state's supply current and its VCC leads, the time the IF output
takes to settle after a wake, and the start-up's settled output against a supply that was on from the
start."""

import math
import re

import numpy as np

from . import figures, spectrum
from .netlist import MOS, lines, vector

IF = 100e6


def lead_vector(device, net):
    """The saved vector that carries a device's current from the net, or None where the net touches it
    only at a terminal that carries no conduction current (a gate, a bulk, an HBT's substrate).

    The kit's MOS are PSP devices whose ids is positive in the device's normal direction: into an NMOS
    drain, out of a PMOS source. So a lead is an NMOS drain or a PMOS source on the net; an HBT
    collector on the net is its ic."""
    nodes = device.nodes
    if device.kind == "hbt":
        return f"i(@q.{device.path}.qnpn13g2[ic])" if nodes["c"] == net else None
    match = MOS.match(device.model)
    if not match:
        return None
    lead = nodes["d"] if match[2] == "nmos" else nodes["s"]
    if lead != net:
        if (nodes["s"] if match[2] == "nmos" else nodes["d"]) == net:
            raise figures.FigureError(f"{device.path} has its {'source' if match[2] == 'nmos' else 'drain'} on {net}: "
                                      "current would flow against its normal direction")
        return None
    return f"i(@n.{device.path}.n{device.model}[ids])"


def leads(raw, devices, passives, net, start, stop):
    """{device path: average current in A that it draws from the net over [start, stop]}.

    A resistor on the net is a lead that no saved vector measures: the off state's design hangs every
    string from the switched rail, so one here is an error, not a skipped lead."""
    resistors = [path for path, model in passives if model.startswith("r")]
    if resistors:
        raise figures.FigureError(f"resistors on {net} cannot be measured as leads: {', '.join(resistors)}")
    found = {}
    for device in devices:
        vec = lead_vector(device, net)
        if vec is None:
            continue
        if vec not in raw:
            raise figures.FigureError(f"the run saved no current for the {net} lead {device.path} ({vec})")
        found[device.path] = spectrum.mean(raw["time"], raw[vec], start, stop)
    if not found:
        raise figures.FigureError(f"no device draws from {net}")
    return found


def period_powers_dbm(raw, plus, minus, ends, ohms, period=1 / IF):
    """Power in dBm of the IF tone of v(plus) - v(minus) over each whole IF period ending at each time."""
    return np.array([figures.tone_power_dbm(raw, plus, minus, IF, end - period, end, ohms) for end in ends])


HOLD = 50e-9  # the span at the run's end over which the output must already stand still
REACH = 4 * HOLD  # how far that span's trend is carried on: past the slowest bias network (~0.13 us)


class NotSettled(figures.FigureError):
    """The output still moved at the run's end."""


def settle_time(ends, powers_dbm, band_db, from_time, must_move=True, hold=HOLD, trend=False, reach=REACH):
    """The time from from_time until the power stays within band_db of its settled value, the mean of
    the last three windows; the windows end at ends (rising). Every window ending in the last hold
    seconds (five at least) must agree with it within a fifth of the band, else the run ended before it
    settled; with trend, so must those windows' trend carried on for reach seconds, so that a tail too
    slow to move much within the hold (time constants up to reach) fails the run rather than shifting the
    settled value. An output inside the band from the first window is an error where it must move (a
    wake), else a time of 0 (a start-up already settled)."""
    ends, powers = np.asarray(ends, float), np.asarray(powers_dbm, float)
    if ends.size < 6 or ends.size != powers.size:
        raise figures.FigureError("a settling needs six windows at least, each with its power")
    if np.any(np.diff(ends) <= 0):
        raise figures.FigureError("the windows must end one after another")
    if not np.all(np.isfinite(powers)):
        raise figures.FigureError("a window's power is not a number")
    settled = float(powers[-3:].mean())
    tail = powers[ends >= ends[-1] - hold * (1 - 1e-9)]
    if tail.size < 5:
        raise figures.FigureError(f"the last {hold * 1e9:g} ns hold {tail.size} windows, not five at least")
    if float(np.abs(tail - settled).max()) > band_db / 5:
        raise NotSettled(f"the output had not settled by the run's end: its last windows span "
                                  f"{tail.max() - tail.min():.3f} dB")
    late = ends >= ends[-1] - hold * (1 - 1e-9)
    drift = abs(float(np.polyfit(ends[late] - ends[-1], powers[late], 1)[0])) * reach
    if trend and drift > band_db / 5:
        raise NotSettled(f"the output had not settled by the run's end: it still drifts {drift:.3f} dB "
                                  f"in {reach * 1e9:.0f} ns at its last rate")
    outside = np.nonzero(np.abs(powers - settled) > band_db)[0]
    if outside.size == 0:
        if must_move:
            raise figures.FigureError("the output was within the band from the first window: it never woke")
        return 0.0, settled
    k = outside[-1]
    return float(ends[k + 1] - from_time), settled


UP = 0.95  # a bias line is up once within 5 % of its value at the span's end


def lowest_once_biased(raw, node, bias, begin, end):
    """The lowest voltage of node over [begin, end] from the time the bias node first comes within 5 % of
    its value at end (from begin where bias is None): a line that the bias feeds should be up by then,
    and what it loses after that is taken by a load."""
    inside = figures.mask(raw, begin, end)
    time, volts = raw["time"][inside], figures.window(raw, vector(node))[inside]
    start = 0
    if bias is not None:
        line = figures.window(raw, vector(bias))[inside]
        final = float(line[-1])
        if not final > 0:
            raise figures.FigureError(f"{bias} ends the wake at {final:g} V: it never came up")
        up = np.nonzero(line >= UP * final)[0]
        start = int(up[0])
    if time[start] >= time[-1]:
        raise figures.FigureError(f"{bias} is up only at the end of the wake")
    return float(volts[start:].min())


def wake_windows(edge, stop, step=1e-9, period=1 / IF):
    """Ends of sliding IF-period windows from one period after the edge to stop, step apart."""
    count = int(math.floor((stop - edge - period) / step + 1e-6)) + 1
    if count < 6:
        raise figures.FigureError(f"{stop - edge:g} s after the edge is too short to see a settling")
    return edge + period + step * np.arange(count)


PARAM = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def deck_param(text, name):
    """The value of a deck's .param as ngspice takes it, the last assignment in the text (signoff adds a
    run's conditions as .param lines after the deck's own), or None where none names it."""
    found = None
    for line in lines(text):
        words = line.split(None, 1)
        if words[0].lower() != ".param" or len(words) < 2:
            continue
        for key, value in PARAM.findall(words[1]):
            if key.lower() == name.lower():
                found = value
    if found is None:
        return None
    try:
        return float(found)
    except ValueError:
        raise figures.FigureError(f".param {name}={found} is not a number") from None
