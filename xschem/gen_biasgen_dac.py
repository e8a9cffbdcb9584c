#!/usr/bin/env python3
"""Writes xschem/biasgen.sch: the Kaumix bias generator.

The schematic is a regular array of devices (the 4-bit unit-leg DAC and the blocks around it), so
it is typed out here from one device table: each device is placed on a grid, a net label sits on
each of its pins, and the reason for its size is a text object beside it.
Edit the table below, run `python3 xschem/gen_biasgen_dac.py`, then `make build/netlist/biasgen.spice`.
"""
from pathlib import Path

PORTS = ["IREF", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "TEST", "SENSE", "EN", "RC", "VA", "VSNK",
         "VCQ", "VBQ", "VBUF", "SC", "VCCG", "VCC", "VSS"]

# pin offsets of the kit symbols (rotation 0, no flip)
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "npn": {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)},
    "two": {"P": (0, -30), "M": (0, 30)},
}
SYM = {
    "lvn": ("sg13g2_pr/sg13_lv_nmos.sym", "nmos", "sg13_lv_nmos"),
    "hvn": ("sg13g2_pr/sg13_hv_nmos.sym", "nmos", "sg13_hv_nmos"),
    "hvp": ("sg13g2_pr/sg13_hv_pmos.sym", "pmos", "sg13_hv_pmos"),
    "npn": ("sg13g2_pr/npn13G2.sym", "npn", "npn13G2"),
    "rppd": ("sg13g2_pr/rppd.sym", "two", "rppd"),
    "rhigh": ("sg13g2_pr/rhigh.sym", "two", "rhigh"),
    "cmim": ("sg13g2_pr/cap_cmim.sym", "two", "cap_cmim"),
    "cpara": ("sg13g2_pr/cap_cpara.sym", "two", "cparasitic"),
}


def mos(kind, name, d, g, s, b, w, l, ng, why):
    return (kind, name, dict(w=w, l=l, ng=ng), {"D": d, "G": g, "S": s, "B": b}, why)


def npn(name, c, b, e, nx, why):
    return ("npn", name, dict(Nx=nx), {"C": c, "B": b, "E": e, "S": "VSS"}, why)


def res(kind, name, p, m, w, l, why):
    return (kind, name, dict(w=w, l=l), {"P": p, "M": m}, why)


def cap(name, p, m, w, l, why):
    return ("cmim", name, dict(w=w, l=l), {"P": p, "M": m}, why)


def wire(name, net, c, why="estimated wire load"):
    return ("cpara", name, dict(C=c), {"P": net, "M": "VSS"}, why)


# ---- the DAC: unit leg = one finger of sg13_lv_nmos 0.5u x 4u at 2 uA (IREF diode = 10 units)
UNIT_W, UNIT_L = 0.5, 4.0
DEV = [
    mos("lvn", "MREF", "IREF", "IREF", "VSS", "VSS", f"{10*UNIT_W}u", f"{UNIT_L}u", 10,
        "IREF diode: 10 units, 2 uA a finger; pin ~0.56 V at 20 uA"),
    mos("lvn", "MD42", "NSUM", "IREF", "VSS", "VSS", f"{42*UNIT_W}u", f"{UNIT_L}u", 42,
        "DAC fixed part: 42 units = 84 uA (0.84 I_nom, code 0)"),
]
for bit in range(4):
    n = 1 << bit
    DEV.append(mos("lvn", f"MD{n}", f"NL{bit}", "IREF", "VSS", "VSS", f"{n*UNIT_W}u", f"{UNIT_L}u",
                   n, f"DAC leg bit {bit}: {n} unit(s) = {2*n} uA, +{2*n}% of I_nom"))
    DEV.append(mos("lvn", f"MS{bit}", "NSUM", f"TRIM{bit}", f"NL{bit}", "VSS",
                   f"{max(1, n // 2)}u", "0.13u", 1,
                   f"TRIM{bit} switch: drop < 5 mV at {2*n} uA; gate <= 1.32 V from vlogic"))
DEV += [
    mos("hvn", "MCT", "PT", "VCASN", "NSUM", "VSS", "10u", "0.5u", 2,
        "hv cascode of the DAC: holds NSUM ~0.6 V so no lv pair sees VCC"),
    # cascode gate bias: Vgs(hv) + Vgs(lv), from a VCCB string (no start-up loop)
    res("rhigh", "RCAS", "VCCB", "VCASN", "0.5u", "60u", "~180 kohm rhigh: ~10 uA into the cascode bias stack"),
    mos("hvn", "MCB1", "VCASN", "VCASN", "NCB", "VSS", "1u", "1u", 1,
        "cascode bias: Vgs of an hv NMOS at the cascodes' density"),
    mos("lvn", "MCB2", "NCB", "NCB", "VSS", "VSS", f"{5*UNIT_W}u", f"{UNIT_L}u", 5,
        "lv diode: 5 units at 2 uA, sets NSUM/NU near one lv Vgs (~0.56 V)"),
    # trimmed PMOS master and its outputs
    mos("hvp", "MPT", "PT", "PT", "VCCB", "VCCB", "40u", "2u", 4,
        "trimmed master: 4 fingers of 10u/2u at 25 uA (100 uA at code 8)"),
    mos("hvp", "MPA", "VA", "PT", "VCCB", "VCCB", "200u", "2u", 20,
        "replica stack feed: 20 fingers = 5 x master = 500 uA at code 8"),
    mos("hvp", "MPS", "VSNK", "PT", "VCCB", "VCCB", "40u", "2u", 4,
        "VSNK reference feed: 4 fingers = 100 uA at code 8"),
    # replica stack: VA = Vbe(Qc @100u/emitter) + Vbe(Qgm @0.5m/emitter) + 80 mV
    npn("QCR", "VA", "VA", "NQ1", 5, "Qc replica: Nx=5 at 500 uA = 100 uA an emitter, as Qc"),
    npn("QGR", "NQ1", "NQ1", "NQ2", 1, "Qgm replica: Nx=1 at 500 uA = Qgm's 0.5 mA an emitter"),
    res("rppd", "RE1", "NQ2", "NQ3", "10u", "1.27u", "Re replica 1/4: 40 ohm, the gm_stage Re device"),
    res("rppd", "RE2", "NQ3", "NQ4", "10u", "1.27u", "Re replica 2/4: 4 x 40 = 160 ohm"),
    res("rppd", "RE3", "NQ4", "NQ5", "10u", "1.27u", "Re replica 3/4: 80 mV at 0.5 mA, as Re at 2 mA"),
    res("rppd", "RE4", "NQ5", "VSS", "10u", "1.27u", "Re replica 4/4"),
    cap("CVA", "VA", "VSS", "36u", "36u", "2 pF: VA kickback filter (source ~260 ohm)"),
    # VSNK reference
    mos("hvn", "MNS", "VSNK", "VSNK", "VSS", "VSS", "10u", "2u", 2,
        "VSNK reference: the linearizer's sink device, 100 uA at code 8"),
    cap("CVS", "VSNK", "VSS", "36u", "36u", "2 pF: keeps RF off the sink gate line"),
    # untrimmed master from IREF: VBUF, VCQ reference, bleed offset
    mos("lvn", "MDU", "NU", "IREF", "VSS", "VSS", f"{50*UNIT_W}u", f"{UNIT_L}u", 50,
        "untrimmed leg: 50 units = 100 uA"),
    mos("hvn", "MCU", "PU", "VCASN", "NU", "VSS", "10u", "0.5u", 2,
        "hv cascode of the untrimmed leg: lv drain ~0.6 V"),
    mos("hvp", "MPU", "PU", "PU", "VCCB", "VCCB", "40u", "2u", 4,
        "untrimmed master: 4 fingers of 10u/2u, 100 uA"),
    mos("hvp", "MPB", "VBUF", "PU", "VCCB", "VCCB", "40u", "2u", 4,
        "VBUF feed: 100 uA (1:1)"),
    mos("hvn", "MNB", "VBUF", "VBUF", "VSS", "VSS", "10u", "1u", 1,
        "VBUF reference: 1/35 of an ifbuf sink (350u/1u ng=35)"),
    cap("CVB", "VBUF", "VSS", "36u", "36u", "2 pF: VBUF line filter"),
    # VCQ: shunt regulator. An hv PMOS source from the untrimmed master feeds VCQ; a Vbe multiplier
    # (QZ over the diode QZD) sinks what the compensators do not take, so VCQ = Vbe(QZD) + 1.18 Vbe(QZ),
    # falling with temperature as Qc's emitter does: Qc Vce stays near 0.8 to 1.0 V at any supply.
    mos("hvp", "MPQ", "VCQ", "PU", "VCCB", "VCCB", "600u", "2u", 60,
        "VCQ source: 60 fingers = 1.5 mA, above both Qc at code 15 (1.14 mA); Vsd >= 0.9 V at 3.0 V"),
    npn("QZ", "VCQ", "NZB", "NZE", 1, "shunt: sinks the rest, 0.1 to 0.5 mA; Vce = VCQ - Vbe ~1.0 V"),
    res("rppd", "RZA", "VCQ", "NZB", "1u", "11.3u", "~3 kohm: VCQ - NZE = Vbe (1 + RZA/RZB) = 1.18 Vbe"),
    res("rppd", "RZB", "NZB", "NZE", "1u", "65u", "~17 kohm: 50 uA divider at Vbe ~0.85 V"),
    npn("QZD", "NZE", "NZE", "VSS", 1, "diode under QZ: lifts its emitter one Vbe, so QZ Vce < 1.2 V"),
    cap("CVCQ", "VCQ", "VSS", "82u", "82u", "10 pF: VCQ decoupling (Qc collectors), the shunt loop's only pole"),
    # VBQ: rppd divider hung from RC (follows the load drop and the rppd corner), compensated so that it
    # follows RC through the load rail's ramp and supply steps as well
    res("rppd", "RB1", "RC", "VBQ", "1u", "13.66u", "~3.6 kohm: 0.62 V below RC at ~170 uA; quad Vce <= 1.45 V at 3.6 V, 85 C, ss, code 0, RF -3 dBm"),
    res("rppd", "RB2", "VBQ", "VSS", "1u", "42u", "~11 kohm: VBQ = 0.75 RC"),
    cap("CVBQ", "VBQ", "VSS", "40.8u", "40.8u", "2.5 pF: VBQ decoupling (LO common mode); with CVBT sets the divider's time constant, ~30 ns"),
    cap("CVBT", "VBQ", "RC", "71.6u", "71.6u",
        "7.7 pF = CVBQ x RB2/RB1: VBQ = 0.75 RC at every frequency (without it VBQ lagged the ramp by 0.12 V); bottom plate on RC"),
    # supply-tracking bleed: off up to VCC ~3.35 V, then ~7 mA/V, the same at every corner. RBL1 feeds
    # the string NS-NX (a 2.65 Vbe stack) against a ptat offset sunk at NX; what is left is mirrored x200
    # into RC. the stack's fall with temperature and the offset's rise cancel (ratios of rppd), so the
    # knee holds within ~50 mV over process and temperature
    res("rppd", "RBL1", "VCCG", "NS", "1u", "57.7u", "~15 kohm: the bleed's slope (x200); ~90 uA of offset at the knee"),
    cap("CBL", "NS", "VSS", "26u", "26u", "1 pF: keeps RC's 1.8 GHz (through MBL's gate) off the stack"),
    npn("QBM", "NS", "NBM", "NX", 1, "vbe multiplier, 1.65 Vbe: Vce <= 1.40 V at -40 C"),
    res("rppd", "RBA", "NS", "NBM", "1u", "100u", "~26 kohm"),
    res("rppd", "RBB", "NBM", "NX", "1u", "154u", "~40 kohm: ~20 uA across QBM's Vbe"),
    npn("QBD", "NX", "NX", "NBD", 1, "mirror input: 1 emitter at up to ~15 uA, as each of QBL's"),
    res("rppd", "RBD", "NBD", "VSS", "0.5u", "3.85u", "~2.1 kohm: 200 x RBS"),
    *[npn(f"QBL{k}", "NC", "NX", "NBS", 10, "mirror output: 20 x Nx=10, 200 emitters" if k == 1 else "mirror output")
      for k in range(1, 21)],
    res("rppd", "RBS", "NBS", "VSS", "40u", "1.4u", "~11 ohm: 22 mV at 2 mA"),
    mos("hvn", "MBL", "RC", "NS", "NC", "VSS", "200u", "0.5u", 20,
        "cascode: holds QBL's collectors ~1 V under RC, 0 to 3 mA"),
    res("rhigh", "RNC", "NC", "VSS", "0.5u", "100u",
        "~270 kohm: a few uA through MBL, so NC is defined while the mirror is off (else no operating point at -40 C)"),
    # ptat offset: a widlar source on a copy of the untrimmed reference; dVbe / RBW rises ~0.3 %/K
    mos("hvp", "MBW", "NW", "PU", "VCCB", "VCCB", "10u", "2u", 1, "1 finger of the untrimmed master: 25 uA"),
    npn("QBW", "NW", "NW", "VSS", 1, "widlar reference diode"),
    *[npn(f"QBP{k}", "NX", "NW", "NWE", 8, "widlar output: 4 x Nx=8, ~90 uA at 27 C (77 to 104 uA, -40 to 85 C)" if k == 1 else "widlar output")
      for k in range(1, 5)],
    res("rppd", "RBW", "NWE", "VSS", "2u", "4.6u", "~600 ohm: dVbe ~58 mV over it at 27 C"),
    wire("CW15", "NX", "30f", "estimated wire load: the mirror's 21 bases"), wire("CW16", "NC", "30f"),
    # sense: the four sense devices beside the Qgm (in gm_stage, on their bases) sink I_core/2 from SC
    mos("hvn", "MCS", "NPS", "VBQ", "SC", "VSS", "100u", "0.5u", 10,
        "cascode: SC ~1.0 V = VBQ - Vgs, like the Qgm collectors, at 2 mA"),
    mos("hvp", "MPSD", "NPS", "NPS", "VCCB", "VCCB", "1000u", "2u", 100,
        "sense mirror input: 100 fingers of 10u/2u, 20 uA each: the sense devices' 2 mA"),
    mos("hvp", "MPSO", "NSM", "NPS", "VCCB", "VCCB", "10u", "2u", 1,
        "sense mirror output: 1 finger = (I_core/2)/100, 20 uA"),
    mos("hvp", "MPW1", "SENSE", "TN", "NSM", "VCCB", "5u", "0.5u", 1,
        "TEST=1: routes the 20 uA to SENSE"),
    mos("hvp", "MPW2", "VSS", "TP", "NSM", "VCCB", "5u", "0.5u", 1,
        "TEST=0: dumps the 20 uA to VSS; SENSE off"),
    res("rhigh", "RTD", "TEST", "VSS", "0.5u", "100u", "~300 kohm pull-down: TEST left open reads 0 (sense off); 4 uA at 1.2 V"),
    # TEST level shift (1.2 V CMOS to VCCB): two hv NMOS inverters with rhigh pull-ups
    mos("hvn", "MT1", "TN", "TEST", "VSS", "VSS", "4u", "0.5u", 1,
        "TEST input: 1.08 V gate beats the 12 uA pull-up at ss, -40 C"),
    res("rhigh", "RT1", "VCCB", "TN", "0.5u", "100u", "~300 kohm pull-up"),
    cap("CTN", "TN", "VCCB", "20u", "20u", "0.6 pF: holds TN on VCCB against what the sense mirror couples in"),
    mos("hvn", "MT2", "TP", "TN", "VSS", "VSS", "2u", "0.5u", 1,
        "second inverter: TP = not TN"),
    res("rhigh", "RT2", "VCCB", "TP", "0.5u", "100u", "~300 kohm pull-up"),
    # power control. EN (1.2 V logic, pulled down: open is off) and IREF's presence, sensed at the pin,
    # give one signal: PRX low = on. IREF always flows in MREF, so its node stays at its Vgs while off
    # and the presence leg sees a returning reference at once. two rails: VCCB (this block's bias lines)
    # switches at once; VCCG (the core's load, the bleed, the buffers' strings) ramps only once the bias
    # is up, since a load rail up before the core current leaves the quad and Gm with no current
    # under nearly all of VCC. that holds with VCC up or rising in 1 us or slower: OFFG starts at VSS,
    # so a much faster VCC drags VCCG with it.
    res("rhigh", "REN", "EN", "VSS", "0.5u", "100u", "~300 kohm pull-down: EN left open reads 0 (off); 4 uA at 1.2 V"),
    mos("lvn", "MPR", "NPR", "IREF", "VSS", "VSS", f"{25*UNIT_W}u", f"{UNIT_L}u", 25,
        "presence leg: 25 units mirrored from the IREF diode, up to 50 uA; nothing without IREF"),
    mos("hvn", "MPRC", "PRX", "EN", "NPR", "VSS", "10u", "0.5u", 1,
        "presence cascode, gate on EN: EN = 0 opens the leg; NPR <= EN - Vth keeps MPR under 1.32 V"),
    mos("hvp", "MPRU", "PRX", "VSS", "VCC", "VCC", "1u", "8u", 1,
        "pull-up, 5 to 15 uA (on only): PRX = VCC (off) unless EN and IREF both pull it down; nothing when off.\n        strong enough that a leaving reference turns the macro off in ~30 ns, before the bias has gone"),
    cap("CPR", "PRX", "VCC", "6u", "6u", "54 fF: PRX rides a VCC ramp up, so the macro stays off while the pull-up is slow"),
    mos("hvn", "MI1N", "ONH", "PRX", "VSS", "VSS", "1u", "0.5u", 1, "inverter: ONH = not PRX"),
    mos("hvp", "MI1P", "ONH", "PRX", "VCC", "VCC", "2u", "0.5u", 1, "inverter pull-up"),
    # on, ONH, OFFB and OFFG would sit at a rail with VCC across their devices, and any ripple on
    # them would cross the hv bar at 3.6 V; a standing current holds each some mV inside the rail
    # (idle while off, as both ends then sit at one level)
    res("rhigh", "RNH", "ONH", "VSS", "0.5u", "55u", "~165 kohm: 20 uA through MI1P holds ONH ~50 mV under VCC"),
    mos("hvn", "MI2N", "OFFB", "ONH", "VSS", "VSS", "4u", "0.5u", 1, "driver: OFFB = not ONH"),
    mos("hvp", "MI2P", "OFFB", "ONH", "VCC", "VCC", "2u", "2u", 1,
        "driver pull-up, weak: with COB the bias goes off ~100 ns after the load rail"),
    mos("hvp", "MBU", "OFFB", "VSS", "VCC", "VCC", "2u", "8u", 1, "20 to 40 uA through MI2N holds OFFB ~15 mV over VSS"),
    cap("COB", "OFFB", "VSS", "45u", "45u", "3 pF: going off, the core current must outlive VCCG, or RC stands over a quad with no current"),
    mos("hvp", "MHB", "VCCB", "OFFB", "VCC", "VCC", "400u", "0.45u", 20,
        "bias header: 2.4 mA (4.4 mA with TEST = 1) at ~12 ohm, under 60 mV at its worst corner"),
    # VCCB's fall as the bias header opens couples the masters' gates and the DAC's lv nodes below VSS;
    # VCQ's charge once slowed it through MPQ, and MXQ now drains that, so VCCB holds its own
    cap("CVCB1", "VCCB", "VSS", "66.7u", "66.7u", "6.7 pF of 20: VCCB's fall ~25 ns; the lv DAC nodes 50 mV under VSS at most"),
    cap("CVCB2", "VCCB", "VSS", "66.7u", "66.7u", "6.7 pF of 20"),
    cap("CVCB3", "VCCB", "VSS", "66.7u", "66.7u", "6.7 pF of 20"),
    # the load header's gate: pulled up at once when off; pulled down when on only by a copy of the
    # sinks' bias (VSNK, held at VSS while off) and only once VA (the compensators' bases, from the
    # replica stack) is up, so VCCG cannot rise before the core current can flow, and then at that
    # current / CMR. not VCQ: with VCCG low the carrier saturates the Gm, which drags VCQ down
    # through the compensators, and a ramp gated by VCQ stalls
    mos("hvp", "MGP", "OFFG", "ONH", "VCC", "VCC", "8u", "0.5u", 2, "off: load header gate to VCC"),
    mos("hvp", "MGU", "OFFG", "VSS", "VCC", "VCC", "1u", "8u", 1,
        "10 to 20 uA through MGN3/MGN2 holds OFFG tens of mV over VSS against VCCG's ripple through CMR"),
    mos("hvn", "MGN3", "OFFG", "VA", "NGQ", "VSS", "20u", "0.5u", 2,
        "gate on VA, which the core cannot load: MGN2 leaves saturation, and the ramp waits, until VA ~1.2 V"),
    mos("hvn", "MGN2", "NGQ", "VSNK", "VSS", "VSS", "10u", "2u", 2,
        "pull-down from VSNK: a copy of MNS, 100 uA at code 8; nothing until the bias is up"),
    mos("hvp", "MHD", "VCCG", "OFFG", "VCC", "VCC", "2000u", "0.45u", 100,
        "load header: VCCG from VCC, 39 mV at slow_cold, 42 mV there and 46 mV at ss, 3.6 V, -40 C under the carrier (runs); ~20 nA leak when off"),
    cap("CMR", "VCCG", "OFFG", "70u", "70u",
        "~7.4 pF miller cap: VCCG rises ~10 V/us at 100 uA; the quad bases follow VBQ ~12 ns behind, and at\n        twice the slope the quad reaches 1.54 V (ss, 3.6 V, -40 C, RF -3 dBm)"),
    # off: the bias lines that a leaky PMOS or a floating node could lift are pulled to VSS (their
    # feeds hang from the switched rails, so the pulls draw nothing)
    mos("hvn", "MXB", "VCCB", "OFFB", "VSS", "VSS", "2u", "2u", 1, "off: the bias rail to VSS (it floats with its header open)"),
    mos("hvn", "MXL", "VCCG", "OFFG", "VSS", "VSS", "10u", "0.5u", 1,
        "off: the load rail to VSS at once, before the bias goes; on its gate's ramp it only slows VCCG"),
    mos("hvn", "MXA", "VA", "OFFB", "VSS", "VSS", "2u", "0.5u", 1, "off: VA to VSS (compensators off)"),
    mos("hvn", "MXQ", "VCQ", "OFFB", "VSS", "VSS", "8u", "0.5u", 1,
        "off: VCQ to VSS with VA, beating MPQ's 1.5 mA: a wake must not find the compensators' collectors up before\n        their bases, or the carrier swings their emitters below VSS (Qc 1.80 V at tt, 3.6 V, -40 C after 100 ns off)"),
    mos("hvn", "MXV", "VSNK", "OFFB", "VSS", "VSS", "2u", "0.5u", 1, "off: VSNK to VSS (sinks off)"),
    mos("hvn", "MXC", "SC", "OFFB", "VSS", "VSS", "2u", "0.5u", 1, "off: sense collectors to VSS"),
    mos("hvn", "MXG", "NX", "OFFB", "VSS", "VSS", "2u", "0.5u", 1, "off: bleed gate to VSS"),
    # estimated wire loads on the long or heavily loaded nets
    wire("CW1", "VA", "20f"), wire("CW2", "VSNK", "50f"), wire("CW3", "VCQ", "30f"),
    wire("CW4", "VBQ", "30f"), wire("CW5", "VBUF", "50f"), wire("CW6", "RC", "30f"),
    wire("CW7", "SENSE", "20f"), wire("CW10", "SC", "30f"), wire("CW8", "PT", "20f"), wire("CW9", "NSUM", "10f"),
    wire("CW11", "VCCG", "100f"), wire("CW12", "OFFG", "30f"), wire("CW13", "PRX", "10f"), wire("CW14", "VCCB", "50f"),
]

HEADER = """v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""


def main():
    out = [HEADER.rstrip("\n")]
    out.append("T {biasgen: Kaumix bias generator. Written by xschem/gen_biasgen_dac.py from its device "
               "table; edit the script, not this file.} -400 -700 0 0 0.4 0.4 {}")
    out.append("T {MOS junction areas: the kit's sg13 MOS subcircuits compute as/ad/ps/pd from w and ng "
               "when they are left 0 (pre_layout=1).} -400 -650 0 0 0.3 0.3 {}")
    for i, p in enumerate(PORTS):
        out.append(f"C {{iopin.sym}} -400 {-500 + 40 * i} 0 0 {{name=p{i + 1} lab={p}}}")
    nlab = 0
    cols = 4
    for i, (kind, name, par, pins, why) in enumerate(DEV):
        x = 200 + (i % cols) * 900
        y = 200 + (i // cols) * 300
        sym, pinset, model = SYM[kind]
        if kind in ("lvn", "hvn", "hvp"):
            attrs = f"name={name} l={par['l']} w={par['w']} ng={par['ng']} m=1 model={model} spiceprefix=X"
        elif kind == "npn":
            attrs = f"name={name} model={model} spiceprefix=X Nx={par['Nx']}"
        elif kind in ("rppd", "rhigh"):
            attrs = (f"name={name} w={par['w'][:-1]}e-6 l={par['l'][:-1]}e-6 model={model} "
                     f"body=VSS spiceprefix=X b=0 m=1")
        elif kind == "cmim":
            attrs = f"name={name} model={model} w={par['w'][:-1]}e-6 l={par['l'][:-1]}e-6 m=1 spiceprefix=X"
        else:
            attrs = f"name={name} model={model} C={par['C']} spiceprefix=X"
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in pins.items():
            dx, dy = PINS[pinset][pin]
            nlab += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{nlab} lab={net}}}")
        out.append(f"T {{{name}: {why}}} {x + 60} {y - 80} 0 0 0.15 0.15 {{}}")
    Path(__file__).with_name("biasgen.sch").write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
