"""The benches' figures, from waveforms: conversion gain, feedthrough, supply power, compression,
and the largest and smallest voltages across each class of transistor."""

import math
import re

import numpy as np

from . import spectrum
from .netlist import vector

# The class of each HBT, by the block that holds it.
HBT_CLASSES = {"gm_stage": "gm", "linearizer": "qc", "quad": "quad", "ifbuf": "buffer", "biasgen": "replica",
               "resbias": "resbias"}


class FigureError(ValueError):
    """A figure cannot be worked out from what the run gave."""


class NotConducting(FigureError):
    """The devices asked about carry no current in the window (the macro is off)."""


def available_dbm_to_half_amplitude(dbm, ohms=50.0):
    """Peak EMF of each antiphase half of a differential source of ohms, for that available power.

    Available power = Vemf_rms^2 / (4 R) with Vemf the differential EMF, twice a half's."""
    watts = 1e-3 * 10 ** (dbm / 10)
    return math.sqrt(watts * 4 * ohms * 2) / 2


def window(raw, vec):
    if vec == "":
        return np.zeros_like(raw["time"])
    if vec not in raw:
        raise FigureError(f"the run saved no vector {vec}")
    return raw[vec]


def terminal_voltage(raw, device, plus, minus):
    return window(raw, vector(device.nodes[plus])) - window(raw, vector(device.nodes[minus]))


def mask(raw, start, stop):
    time = raw["time"]
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise FigureError(f"no time point between {start:g} and {stop:g} s")
    return inside


# The trim's sense devices sit in the linearizer's schematic but copy the Gm devices: their own class,
# known by name (xqs1) or, where the extraction renumbered them, by their emitter nets SEP and SEN.
SENSE_DEVICE = re.compile(r"(^|[._])xqs\d+$")
SENSE_EMITTER = re.compile(r"(^|[._])se[pn]$")


def hbt_class(device, classes=HBT_CLASSES):
    """The class of an HBT: 'sense' for the trim's sense devices, else by the leaf cell that holds it
    (None for a cell with no class)."""
    if SENSE_DEVICE.search(device.path) or SENSE_EMITTER.search(device.nodes.get("e", "")):
        return "sense"
    return classes.get(device.cell)


def vce_by_class(raw, devices, start, stop, classes=HBT_CLASSES):
    """{class: (smallest Vce, largest Vce)} of the HBTs over [start, stop]; every HBT must have a class."""
    inside = mask(raw, start, stop)
    found = {}
    for device in devices:
        if device.kind != "hbt":
            continue
        cls = hbt_class(device, classes)
        if cls is None:
            raise FigureError(f"{device.path} is in {device.cell or 'the top level'}, which has no HBT class")
        vce = terminal_voltage(raw, device, "c", "e")[inside]
        low, high = found.get(cls, (math.inf, -math.inf))
        found[cls] = (min(low, float(vce.min())), max(high, float(vce.max())))
    if not found:
        raise FigureError("the circuit holds no HBT")
    return found


def vce_min_conducting(raw, devices, cls, start, stop, share=0.25, floor=1e-6, classes=HBT_CLASSES):
    """The smallest Vce of the HBTs of one class over [start, stop] at the instants when each carries at
    least share of its own average collector current there: a device pulled into cut-off may sit at a
    low Vce harmlessly, one that saturates while it conducts may not."""
    inside = mask(raw, start, stop)
    low = math.inf
    found = [d for d in devices if d.kind == "hbt" and hbt_class(d, classes) == cls]
    if not found:
        raise FigureError(f"the circuit holds no HBT of class {cls}")
    for device in found:
        full = window(raw, f"i(@q.{device.path}.qnpn13g2[ic])")
        average = spectrum.mean(raw["time"], full, start, stop)
        current = full[inside]
        if not average > floor:
            raise NotConducting(f"{device.path} carries {average:g} A on average, under {floor:g} A: it is off")
        on = current >= share * average
        vce = terminal_voltage(raw, device, "c", "e")[inside][on]
        low = min(low, float(vce.min()))
    return low


def mos_largest(raw, devices, kind, start, stop):
    """The largest voltage between any two terminals of any MOS of that kind (lv_mos, hv_mos)."""
    inside = mask(raw, start, stop)
    largest, where = -math.inf, ""
    for device in devices:
        if device.kind != kind:
            continue
        names = list(device.nodes)
        for i, one in enumerate(names):
            for other in names[i + 1:]:
                value = float(np.abs(terminal_voltage(raw, device, one, other)[inside]).max())
                if value > largest:
                    largest, where = value, f"{device.path} {one}-{other}"
    if largest == -math.inf:
        raise FigureError(f"the circuit holds no {kind}")
    return largest, where


def p1db(pin_dbm, pout_dbm):
    """(input P1dB, output P1dB, small-signal gain) of a power sweep, rising input powers.

    The small-signal gain is that of the lowest step; the compression point is interpolated in
    input power between the two steps whose gain brackets gain - 1 dB."""
    pin, pout = np.asarray(pin_dbm, float), np.asarray(pout_dbm, float)
    if pin.size < 3 or pin.size != pout.size:
        raise FigureError("a compression sweep needs three steps at least, with an output for each")
    if np.any(np.diff(pin) <= 0):
        raise FigureError("the input powers must rise step by step")
    if not np.all(np.isfinite(pout)):
        raise FigureError("an output power is not a number")
    gain = pout - pin
    small = gain[0]
    if abs(gain[1] - small) > 0.2:
        raise FigureError(f"the two lowest steps differ by {gain[1] - small:.2f} dB: the sweep starts too high")
    below = np.nonzero(gain <= small - 1)[0]
    if below.size == 0:
        raise FigureError(f"no 1 dB compression up to {pin[-1]:g} dBm in (gain fell {small - gain.min():.2f} dB)")
    k = below[0]
    fraction = (gain[k - 1] - (small - 1)) / (gain[k - 1] - gain[k])
    ip = pin[k - 1] + fraction * (pin[k] - pin[k - 1])
    return float(ip), float(ip + small - 1), float(small)


def gain_rise_db(pin_dbm, pout_dbm):
    """The largest rise of the gain above its small-signal value (the lowest step) over the steps below
    the 1 dB compression point: an expansion there is distortion of its own."""
    pin, pout = np.asarray(pin_dbm, float), np.asarray(pout_dbm, float)
    ip, _, small = p1db(pin, pout)
    gain = pout - pin
    below = pin <= ip
    return float(gain[below].max() - small)


def tone_power_dbm(raw, plus, minus, frequency, start, stop, ohms, fundamental=100e6):
    """Power in dBm, in a differential load of ohms, of one tone of v(plus) - v(minus) over [start, stop).

    The waveform is resampled at 40 GHz, above twice every tone the runs hold (up to 3 GHz)."""
    volts = window(raw, vector(plus)) - window(raw, vector(minus))
    points = int(round(40e9 / fundamental))
    return spectrum.dbm(spectrum.tone(raw["time"], volts, frequency, start, stop, fundamental, points), ohms)


def supply_mw(raw, source, volts, start, stop):
    """Average power in mW that a supply source of volts delivers over [start, stop]."""
    current = window(raw, f"i({source})")
    return -volts * spectrum.mean(raw["time"], current, start, stop) * 1e3
