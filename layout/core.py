# Kaumix core layout: gm_stage + linearizer + quad (xschem/core.sch), drawn from the kit's PCells.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py [-rd png=doc/core_layout.png]
# Writes build/layout/core.gds and build/layout/core_paths.json (the p/n return paths that must match).
# The core is mirrored about x = 0: each p part at x has its n twin at -x. The gm array interleaves the two
# sides (common centroid); the rest keeps p on the left, n on the right, and the LO nets on the axis.
# Wiring: Metal1 at the devices, verticals on Metal3, a strap that crosses the axis on Metal4 for p and on
# Metal2 for n (the same footprint mirrored), caps on Metal5 (bottom plate) and TopMetal1 (top plate). Units: um.
import json
import os
import pya

# every size in one table, with the reason beside it
SIZES = {
    "qgm":  ("npn13G2", {"Nx": 1}),                  # gm and sense devices: four gm and two sense a side
    "re":   ("rppd", {"w": "10u", "l": "2.8u"}),     # half of re (20u x 2.8u, 40 ohm): two parallel halves a side, ABAB
    "rs":   ("rppd", {"w": "10u", "l": "2.76u"}),    # sense re, 80 ohm less the switch's 1.07: half re's width for half its emitters
    "msw":  ("nmos", {"w": "560u", "l": "0.13u", "ng": 28}),  # sense switch on test, one a side: 1.07 ohm tt, 1.46 worst; 20u fingers
    "rtg":  ("rhigh", {"w": "0.5u", "l": "10u"}),   # 33 kohm gate feed from test: keeps the gates' rf off the pin
    "ties": ("ptap1", {"w": "28.8u", "l": "0.6u"}),  # latch-up tie between the bus and each switch (LU.b)
    "tiew": ("ptap1", {"w": "0.6u", "l": "19.4u"}),  # latch-up ties down both sides of each switch (LU.b)
    "cin":  ("cmim", {"w": "60u", "l": "60u"}),      # rf dc block, 5.4 pF
    "qc":   ("npn13G2", {"Nx": 5}),                  # compensator: its emitter feeds the gm base
    "rva":  ("rhigh", {"w": "1u", "l": "0.69u"}),    # feed from va into the compensator base
    "cb":   ("cmim", {"w": "58u", "l": "58u"}),      # holds the compensator base, 5 pF
    "rbal": ("rppd", {"w": "4u", "l": "2.82u"}),     # ballast from the compensator emitter into the gm base
    "msnk": ("nmosHV", {"w": "10u", "l": "2u", "ng": 2}),  # five sinks a side on the compensator emitter
    "cvcq": ("cmim", {"w": "56.6u", "l": "56.6u"}),  # vcq bypass, one of two, 4.8 pF (the cmim stops at 8 pF)
    "qq":   ("npn13G2", {"Nx": 2}),                  # quad, and its four dummies
    "rvbq": ("rhigh", {"w": "1u", "l": "3.2u"}),     # lo bias feed from vbq
    "rl":   ("rppd", {"w": "3u", "l": "4.82u"}),     # half of rl (6u x 4.82u): two parallel halves a side, ABAB
    "rcm":  ("rppd", {"w": "20u", "l": "11.3u"}),    # common load from vcc
    "cif":  ("cmim", {"w": "15.8u", "l": "31.6u"}),  # half of the 1.5 pF if cap (31.6u square), one each side of the lo feed
    "tie":  ("ptap1", {"w": "3u", "l": "1.2u"}),     # the substrate tie on the axis, where every return ends
    "tiel": ("ptap1", {"w": "29u", "l": "0.6u"}),    # latch-up tie beside the sinks (LU.b)
}
PORTS = "RFP RFN LOBP LOBN VA VSNK VCQ VBQ QP QN RC SC TEST VCC VSS".split()


def um(key, name):
    return float(SIZES[key][1][name].rstrip("u"))


DY = 14.0                                     # the quad and all above it sit this much above the gm array
CB_Y = um("cin", "l") + 4.0                   # cin on the bottom of each side column, cb above it
CIF_Y = 53.5 + DY                             # the if cap halves' lower edge
CVCQ_Y = CB_Y + um("cb", "l") + 3.0           # the vcq bypass halves side by side, over the whole width

M = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
CONT, POLY, TGO = (6, 0), (5, 0), (44, 0)

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("core")
pya.Library.library_by_name("SG13_dev")
cells = {key: ly.create_cell(name, "SG13_dev", params) for key, (name, params) in SIZES.items()}


def layer(spec):
    return ly.layer(*spec)


def rect(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return [min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)]


def metal(level, x1, y1, x2, y2):
    return rect(M[level], x1, y1, x2, y2)


def hline(level, y, x1, x2, w):
    return metal(level, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)


def vline(level, x, y1, y2, w):
    return metal(level, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)


def vias(level, x, y, w, h):
    """An array of cuts from metal level to level + 1, filling w x h, with both metals over it."""
    size, space, enc = (0.42, 0.42, 0.42) if level == 5 else (0.19, 0.29, 0.1)
    nx, ny = (max(1, int((d - 2 * enc + space) // (size + space))) for d in (w, h))
    x0, y0 = x - (nx * size + (nx - 1) * space) / 2, y - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(VIA[level], x0 + i * (size + space), y0 + j * (size + space),
                 x0 + i * (size + space) + size, y0 + j * (size + space) + size)
    for lev in (level, level + 1):
        metal(lev, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def stack(x, y, lo, hi, w=1.0, h=1.0):
    for level in range(lo, hi):
        vias(level, x, y, max(w, 1.7) if level == 5 else w, max(h, 1.7) if level == 5 else h)


def put(key, ax, ay, tx, ty, fx=False, fy=False):
    """Place a PCell so that its local point (ax, ay) lands on (tx, ty); fx mirrors x, fy mirrors y."""
    code = {(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M90,
            (False, True): pya.DTrans.M0, (True, True): pya.DTrans.R180}[fx, fy]
    t = pya.DTrans(code)
    t = pya.DTrans(pya.DVector(tx, ty) - pya.DVector(t * pya.DPoint(ax, ay))) * t
    top.insert(pya.DCellInstArray(cells[key].cell_index(), t))
    return t


def pins(key, t):
    """Pin boxes of a placed PCell, {8: Metal1 pins, 10: Metal2 pins}, in the top's coordinates."""
    found = {}
    for spec in ((8, 2), (10, 2)):
        it = cells[key].begin_shapes_rec(layer(spec))
        while not it.at_end():
            found.setdefault(spec[0], []).append(t * (it.dtrans() * it.shape().dbbox()))
            it.next()
    return found


def npn(key, cx, y, fx=False, fy=False):
    """An npn13G2 centred on x = cx, its emitters on y: (collector M1, base M1, emitter M2) boxes."""
    n = SIZES[key][1]["Nx"]
    t = put(key, (n - 1) * 0.925, 0, cx, y, fx, fy)
    p = pins(key, t)
    m1 = sorted(p[8], key=lambda b: b.center().y)
    c, b = (m1[0], m1[1]) if fy else (m1[1], m1[0])
    e = pya.DBox(cx - (n - 1) * 0.925 - 0.925, y - 0.785 if not fy else y - 0.77,
                 cx + (n - 1) * 0.925 + 0.925, y + 0.77 if not fy else y + 0.785)
    return c, b, e


def res(key, x, y, fy=False):
    """A resistor with its body's lower left corner at (x, y): (lower contact, upper contact) M1 boxes."""
    t = put(key, 0, 0, x, y, False, fy)
    return sorted(pins(key, t)[8], key=lambda b: b.center().y)


def box(b):
    return [round(v, 3) for v in (b.left, b.bottom, b.right, b.top)]


def label(level, text, x, y):
    top.shapes(ly.layer(M[level][0], 25)).insert(pya.DText(text, x, y))


paths = []


def path(name, side, l1, b1, l2, b2):
    paths.append({"name": name, "side": side, "from": {"layer": l1, "box": box(b1)}, "to": {"layer": l2, "box": box(b2)}})


# ---- the axis tie and the vss bus (Metal1), where every return ends
tie_box = pins("tie", put("tie", 1.5, 0.6, 0, 1.3))[8][0]
metal(1, -48, 0, 48, 2.6)

# ---- re and sense re: two re halves a side, ABAB (p, n, p, n from the left), the sense re beyond them
re_x = [(-17.4, "p"), (-5.8, "n"), (5.8, "p"), (17.4, "n")]
re_pins = {"p": [], "n": []}
for cx, side in re_x + [(-29.0, "sp"), (29.0, "sn")]:
    key = "re" if len(side) == 1 else "rs"
    lo, hi = res(key, cx - 5.0, 6.8 - um(key, "l"))   # top edge fixed at y = 6.8
    if key == "re":
        metal(1, lo.left, 2.6, lo.right, lo.top)      # far terminal straight onto the bus
    metal(1, hi.left, hi.bottom, hi.right, 7.9)
    re_pins.setdefault(side, []).append((cx, lo, hi))

# ---- gm array: 8 gm and 4 sense devices in two rows (p: gm on ep, sp: sense on sep, and so for n)
# row 1 (y = 19): sp p n | p n sn; row 2 (y = 30, shifted half a pitch): n p sp | sn n p. Each row mirrors
# into the other side's devices, each side's four gm devices have their centroid on the axis, and each
# sense device sits beside a gm device of its side. Every device has a metal3 column of its own: the
# emitter drops from it to the straps below, the collector rises from it to the ones above.
Y_E, Y_S = 9.6, 11.6                 # ep (metal4) / en (metal2); sep and sen (metal2, apart in x)
Y_C, Y_SC = 35.0, 37.2               # cp (metal2) / cn (metal4); sc (metal2)
W_E = 1.6                            # emitter columns (metal3): 1 mA each
# base straps (metal2) under each row: bp and bn for the gm devices, eqp and eqn (the compensator emitters)
# for the sense devices; row 1's eqp and eqn lie on the bn and bp tracks, beyond their ends
Y_B = {1: {"p": 14.5, "n": 13.3, "sp": 13.3, "sn": 14.5}, 2: {"p": 25.2, "n": 24.0, "sp": 23.0, "sn": 23.0}}
ROWS = {1: (19.0, [(-18.0, "sp"), (-10.8, "p"), (-3.6, "n"), (3.6, "p"), (10.8, "n"), (18.0, "sn")]),
        2: (30.0, [(-21.6, "n"), (-14.4, "p"), (-7.2, "sp"), (7.2, "sn"), (14.4, "n"), (21.6, "p")])}
drops = {k: [x for y, devices in ROWS.values() for x, kind in devices if kind == k] for k in ("p", "n")}
# re risers: a via row along each contact, metal3 over the half up to its strap, clear of the other
# side's emitter columns; a column of its own side inside the band lands on the band's via field
bands = {"p": [], "n": []}
for side, other in (("p", "n"), ("n", "p"), ("sp", None), ("sn", None)):
    for cx, lo, hi in re_pins[side]:
        x0, x1 = cx - 5.0, cx + 5.0
        for d in drops.get(other, []):
            gap = W_E / 2 + 0.25
            if x0 - gap < d < x1 + gap:
                x0, x1 = (d + gap, x1) if d - x0 < x1 - d else (x0, d - gap)
        w, xc = x1 - x0, (x0 + x1) / 2
        stack(xc, 7.45, 1, 3, w, 0.9)
        if other is None:
            metal(3, x0, 7.0, x1, Y_S + 0.5)
            vias(2, xc, Y_S, w, 1.0)
        else:
            metal(3, x0, 7.0, x1, Y_E + 0.7)
            vias(3 if side == "p" else 2, xc, Y_E, w, 1.4)
            bands[side].append((x0, x1))

# ---- sense switches, under the bus: the sense re's far terminal (Metal2) down to each switch's drains, its
# sources up through the latch-up tie onto the bus, the gates on one Metal1 bar across the axis, fed from
# test through an rhigh on the axis.
# 28 fingers of 20u at a pitch of 0.51 um; finger k's diffusion strip at u from the centre, sources even.
# both strips widened to 0.3 um of Metal1 along the finger: the sources' strap is about 0.17 ohm a side,
# under a fifth of the switch and 0.2 % of the sense re (the capacitance-only extraction cannot see it).
# fewer, longer fingers than the first cut's 56 of 10u: the extracted netlist holds a device a finger.
FL = 20.0                            # finger length
Y_SW, Y_GB = -2.6, -2.6 - FL - 0.59  # top of the switches' active, the gate bar
pitch, nf = 0.51, SIZES["msw"][1]["ng"]
half_sw = (nf * pitch + 0.3) / 2
strips = [0.15 + k * pitch - half_sw for k in range(nf + 1)]
sw_drain, sw_source = {}, {}
for s, side in ((-1, "p"), (1, "n")):
    xc = s * 29.0
    put("msw", half_sw, FL, xc, Y_SW, fx=s > 0)
    put("ties", 14.4, 0.3, xc, Y_SW + 1.6)
    for side_x in (xc - half_sw - 1.6, xc + half_sw + 1.6):                   # side ties, their metal up into the top tie's
        put("tiew", 0.3, 19.4, side_x, Y_SW + 0.6)
        metal(1, side_x - 0.3, Y_SW - FL + 1.2, side_x + 0.3, Y_SW + 1.6)
    tie_m1 = metal(1, xc - 14.4, Y_SW + 1.47, xc + 14.4, 0)               # tie onto the bus
    for k, u in enumerate(strips):
        x = s * (29.0 - u)
        if k % 2 == 0:
            metal(1, x - 0.15, Y_SW - FL, x + 0.15, Y_SW + 1.47)              # source widened, up to the tie
        else:
            metal(1, x - 0.15, Y_SW - FL, x + 0.15, Y_SW)                     # drain widened for its vias
            for j in range(int(FL / 0.48)):
                rect(VIA[1], x - 0.095, Y_SW - FL + 0.1 + j * 0.48, x + 0.095, Y_SW - FL + 0.29 + j * 0.48)
    sw_drain[side] = pya.DBox(*metal(2, xc - half_sw + 0.3, Y_SW - FL + 0.05, xc + half_sw - 0.3, Y_SW - 0.05))
    sw_source[side] = pya.DBox(xc - 14.4, Y_SW + 1.47, xc + 14.4, Y_SW + 1.73)
    # the sense re's far terminal: a via field under it, Metal2 down over the bus to the drains
    cx, lo, hi = re_pins["s" + side][0]
    metal(1, lo.left, 2.95, lo.right, lo.top)
    vias(1, cx, (2.95 + lo.top) / 2, 9.2, lo.top - 2.95)
    metal(2, cx - 4.6, Y_SW - 0.05, cx + 4.6, lo.top)
    # gates: a poly bar under the fingers, contacts every other pitch
    rect(POLY, xc - (half_sw - 0.34), Y_GB - 0.41, xc + (half_sw - 0.34), Y_SW - FL - 0.18)
    for u in strips[1::2]:
        rect(CONT, s * (29.0 - u) - 0.08, Y_GB - 0.08, s * (29.0 - u) + 0.08, Y_GB + 0.08)
hline(1, Y_GB, -29.0 - half_sw + 0.3, 29.0 + half_sw - 0.3, 0.42)         # both gate bars, across the axis
tg_lo, tg_hi = res("rtg", -0.25, Y_SW - 10.0)                               # gate feed on the axis, test at its top
metal(1, tg_lo.left, Y_GB, tg_lo.right, tg_lo.top)

gm = {"p": [], "n": [], "sp": [], "sn": []}
for row, (y, devices) in ROWS.items():
    for x, kind in devices:
        c_, b_, e_ = npn("qgm", x, y)
        gm[kind].append((row, x, c_, b_, e_))
        # emitter: a via field on the pad, metal3 down to its strap
        stack(x, y, 2, 3, 1.6, 1.4)
        if kind in ("p", "n"):
            vline(3, x, Y_E, y, W_E)
            if not any(x0 <= x - W_E / 2 and x + W_E / 2 <= x1 for x0, x1 in bands[kind]):
                vias(3 if kind == "p" else 2, x, Y_E, W_E, 1.4)
        else:
            vline(3, x, Y_S, y, W_E)
            vias(2, x, Y_S, W_E, 1.0)
        # collector: metal1 up off the bar, metal3 up to its strap
        metal(1, x - 0.9, c_.bottom, x + 0.9, y + 2.6)
        stack(x, y + 2.1, 1, 3, 1.8, 1.0)
        y_top = Y_C if kind in ("p", "n") else Y_SC
        vline(3, x, y + 2.1, y_top, 1.0)
        vias(3 if kind == "n" else 2, x, y_top, 1.0, 1.6 if y_top == Y_C else 1.0)
        # base: the bar out towards the axis, a metal1 stub down to its strap
        xs = x - 1.8 if x > 0 else x + 1.8
        metal(1, min(xs - 0.15, b_.left), b_.bottom, max(xs + 0.15, b_.right), b_.top)
        yb = Y_B[row][kind]
        metal(1, xs - 0.15, yb - 0.3, xs + 0.15, b_.top)
        vias(1, xs, yb, 0.3, 0.6)

# straps: ep/en and cp/cn share a track each, p and n on metal4 and metal2 (mirror images, equal sheets);
# cp/cn also take the quad emitters (x = -+5.6 and +-3.65)
span = {k: [min(v[1] for v in gm[k]), max(v[1] for v in gm[k])] for k in gm}
hline(4, Y_E, -22.4, max(drops["p"]), 1.4)                             # ep
hline(2, Y_E, min(drops["n"]), 22.4, 1.4)                              # en
hline(2, Y_S, -33.8, span["sp"][1], 1.0)                               # sep
hline(2, Y_S, span["sn"][0], 33.8, 1.0)                                # sen
hline(2, Y_C, span["p"][0], span["p"][1], 1.6)                         # cp
hline(4, Y_C, span["n"][0], span["n"][1], 1.6)                         # cn
hline(2, Y_SC, span["sp"][0], span["sn"][1], 1.0)                      # sc

for s, side in ((-1, "p"), (1, "n")):
    sense = "s" + side
    halves = sorted(re_pins[side], key=lambda r: s * r[0])                  # inner half first
    for n, (row, x, c_, b_, e_) in enumerate(sorted(gm[side], key=lambda d: (d[0], s * d[1]))):
        path(f"gm_emitter_{n + 1}", side, "Metal2", e_, "Metal1", halves[n % 2][2])
    for n, (row, x, c_, b_, e_) in enumerate(sorted(gm[sense], key=lambda d: (d[0], s * d[1]))):
        path(f"sense_emitter_{n + 1}", side, "Metal2", e_, "Metal1", re_pins[sense][0][2])
    for n, (cx, lo, hi) in enumerate(sorted(re_pins[side], key=lambda r: s * r[0])):
        path(f"re_{n + 1}", side, "Metal1", lo, "Metal1", tie_box)
    path("sense_re", side, "Metal1", re_pins[sense][0][1], "Metal2", sw_drain[side])
    path("sense_switch_source", side, "Metal1", sw_source[side], "Metal1", tie_box)

# base straps: rows 1 and 2 joined on metal1 beside the array, then out to the rf dc block (bp left, bn
# right); the sense bases run out to the eqp/eqn risers at x = -+29
for row in (1, 2):
    stubs = {k: [x - 1.8 if x > 0 else x + 1.8 for r, x, *_ in gm[k] if r == row] for k in gm}
    hline(2, Y_B[row]["p"], -23.5 if row == 1 else -50.5, max(stubs["p"]), 0.6)
    hline(2, Y_B[row]["n"], min(stubs["n"]), 23.5, 0.6)
    hline(2, Y_B[row]["sp"], -29.0, max(stubs["sp"]), 0.6)
    hline(2, Y_B[row]["sn"], min(stubs["sn"]), 29.0, 0.6)
for x, k in ((-23.5, "p"), (23.5, "n")):
    vline(1, x, Y_B[1][k], Y_B[2]["p"], 0.6)
    for y in sorted({Y_B[1][k], Y_B[2][k], Y_B[2]["p"]}):
        vias(1, x, y, 0.6, 0.6)
hline(2, Y_B[2]["p"], -50.5, -23.5, 1.2)                              # the leads out to the dc blocks
hline(2, Y_B[2]["p"], 23.5, 50.5, 1.2)

for s, side in ((-1, "p"), (1, "n")):
    # ballast from the bp strap up to the compensator emitter
    blo, bhi = res("rbal", s * 29 - 2, 11.5 + DY)
    stack(s * 29, blo.center().y, 1, 2, 3.0, 0.3)
    # compensator
    cc, cb_, ce = npn("qc", s * 33, 21.5 + DY, fx=s > 0)
    vline(3, s * 29, Y_B[1]["s" + side], 43.5 + DY, 1.0)
    for y in (Y_B[1]["s" + side], Y_B[2]["s" + side]):
        vias(2, s * 29, y, 1.0, 0.6)
    stack(s * 29, bhi.center().y, 1, 3, 3.0, 0.3)
    stack(s * 29, 21.5 + DY, 2, 3, 1.0, 1.2)
    stack(s * 29, 43.5 + DY, 2, 3, 1.0, 1.6)
    # va feed (rhigh) into the compensator base, ap out to cb
    vlo, vhi = res("rva", s * 37.5 - 0.5, 16.5 + DY)
    metal(1, s * 38.2, vhi.bottom, s * 35.2, cb_.top)
    metal(1, s * 38.2, 15.0 + DY, s * 36.8, vlo.top)
    stack(s * 37.5, 15.4 + DY, 1, 4, 1.0, 0.8)
    stack(s * 36.7, 17.9 + DY, 1, 2, 0.9, 0.6)
    hline(2, 17.9 + DY, s * 36.7, s * 50, 0.6)
    stack(s * 50, 17.9 + DY, 2, 3, 0.8, 0.8)
    vline(3, s * 50, 17.9 + DY, CB_Y + 4, 0.8)
    # vcq: collector up, over to x = 44 and up to the vcq bypass
    metal(1, cc.left, cc.bottom, cc.right, 26.0 + DY)
    stack(s * 36.0, 25.4 + DY, 1, 3, 1.0, 0.8)
    hline(3, 25.4 + DY, s * 36.0, s * 44, 0.8)
    vline(3, s * 44, 25.4 + DY, CVCQ_Y - 4.2, 0.8)

    # sinks: five nmosHV, gates to vsnk (top), sources to the latch-up tie (bottom), drains to eqp
    Y0 = 41.0 + DY
    for k in range(5):
        x0 = s * (19.5 + 5.06 + k * 5.9) if s < 0 else s * (19.5 + k * 5.9)
        put("msnk", 0, 0, x0, Y0)
        metal(1, x0 + 2.38, Y0 + 0.3, x0 + 2.68, Y0 + 4.7)                   # drain widened for its vias
        for j in range(8):
            rect(VIA[1], x0 + 2.435, Y0 + 0.6 + j * 0.48, x0 + 2.625, Y0 + 0.79 + j * 0.48)
        for xs in (0.07, 4.83):
            metal(1, x0 + xs, Y0 - 1.0, x0 + xs + 0.16, Y0)
        rect(POLY, x0 + 0.34, Y0 + 5.18, x0 + 4.72, Y0 + 5.78)
        for xg in (1.34, 3.72):
            rect(CONT, x0 + xg - 0.08, Y0 + 5.4, x0 + xg + 0.08, Y0 + 5.56)
    xs_in, xs_out = s * 19.5, s * (19.5 + 4 * 5.9 + 5.06)
    rect(TGO, xs_in - s * 0.27, Y0 - 0.52, xs_out + s * 0.27, Y0 + 6.1)     # one thick-oxide region a row
    metal(2, xs_in, Y0 + 0.3, xs_out, Y0 + 4.6)                            # eqp bar over the drains
    metal(1, xs_in + s * 0.2, Y0 + 5.3, xs_out - s * 0.2, Y0 + 5.66)       # gate bar
    put("tiel", 14.5, 0.3, s * 33.8, Y0 - 1.6)
    metal(1, xs_in, Y0 - 2.0, xs_out, Y0 - 1.0)
    for k in range(5):
        x0 = s * (19.5 + 2.53 + k * 5.9)
        rect(VIA[1], x0 - 0.095, Y0 + 5.385, x0 + 0.095, Y0 + 5.575)
    # vss trunk on Metal3 from the sink tie down to the bus, and up to the cap bottom plates
    stack(s * 46.5, Y0 - 1.5, 1, 3, 1.6, 0.9)
    vline(3, s * 46.5, 1.3, CB_Y - 1.5, 1.2)
    stack(s * 46.5, 1.3, 1, 3, 1.6, 2.2)
    path("vss", side, "Metal1", pya.DBox(min(xs_in, xs_out), Y0 - 2.0, max(xs_in, xs_out), Y0 - 1.0), "Metal1", tie_box)

    # quad: top row lobp (q1 p-left, q4 n-right), bottom row lobn (q3 left, q2 right), dummies at the ends
    YT, YB = 35.6 + DY, 28.0 + DY
    t_c, t_b, t_e = npn("qq", s * 4.8, YT, fx=s > 0)                  # q1 (p) / q4 (n)
    b_c, b_b, b_e = npn("qq", s * 4.8, YB, fx=s > 0, fy=True)         # q3 (p side) / q2 (n side)
    for y, fy in ((YT, False), (YB, True)):
        dc, db, de = npn("qq", s * 14.4, y, fx=s > 0, fy=fy)
        xo = s * 14.4 + s * 2.0
        metal(1, xo - 0.3, min(dc.bottom, db.bottom), xo + 0.3, max(dc.top, db.top))
        stack(xo, y, 1, 2, 0.6, 0.6)
        metal(1, min(xo, s * 19.2), y - 0.3, max(xo, s * 19.2), y + 0.3)
    vline(1, s * 19.2, YB, Y0 - 1.5, 0.6)                               # dummies to the sink tie
    metal(1, min(s * 19.2, xs_in), Y0 - 2.0, max(s * 19.2, xs_in), Y0 - 1.0)
    # lo base bars in the channel
    metal(1, s * 6.75, 33.3 + DY, 0, t_b.top)
    metal(1, s * 6.75, b_b.bottom, 0, 30.3 + DY)
    # collectors: q1 top and q3 bottom on one Metal4 line (qp) just outside the emitter taps, mirrored for qn
    metal(1, s * 8.4, t_c.bottom, s * 2.95, 40.4 + DY)
    metal(1, s * 8.4, 25.0 + DY, s * 2.95, b_c.top)
    stack(s * 7.9, 39.8 + DY, 1, 4, 1.0, 1.0)
    stack(s * 7.9, 25.9 + DY, 1, 4, 1.0, 1.4)
    vline(4, s * 7.9, 25.9 + DY, 42.2 + DY, 0.8)
    # emitters (Metal3) straight down to the cp/cn track: q1/q4 (top row) at 5.6, q3/q2 (bottom row) at 3.65,
    # the latter on the same column as the row-1 gm collector of its net
    vline(3, s * 5.6, Y_C, YT, 1.0)
    stack(s * 5.6, YT, 2, 3, 1.4, 1.4)
    vias(2 if side == "p" else 3, s * 5.6, Y_C, 1.0, 1.6)
    vline(3, s * 3.65, Y_C, YB, 1.4)
    stack(s * 3.65, YB, 2, 3, 1.4, 1.4)
    gm_c = sorted(gm[side], key=lambda d: (d[0], s * d[1]))[0][2]
    path("quad_emitter_1", side, "Metal2", t_e, "Metal1", gm_c)
    path("quad_emitter_2", side, "Metal2", pya.DBox(-b_e.right, b_e.bottom, -b_e.left, b_e.top), "Metal1", gm_c)

    # cin: rfp (top plate) and bp (bottom plate, tab to the bp strap)
    put("cin", 0, 0, s * 52 if s > 0 else -52 - um("cin", "w"), 0)
    metal(5, s * 52.6, Y_B[2]["p"] - 2.0, s * 49.5, Y_B[2]["p"] + 2.0)
    stack(s * 50.5, Y_B[2]["p"], 2, 5, 1.0, 1.0)
    # cb: ap (top plate, tab to x = 50), vss (bottom plate, tab below)
    put("cb", 0, 0, s * 53 if s > 0 else -53 - um("cb", "w"), CB_Y)
    metal(6, s * 53.4, CB_Y + 2, s * 48.6, CB_Y + 6)
    metal(5, s * 51.6, CB_Y + 2, s * 48.4, CB_Y + 6)
    vias(5, s * 50.0, CB_Y + 4, 3.2, 4.0)
    stack(s * 50.0, CB_Y + 4, 3, 5, 1.0, 1.0)
    metal(5, s * (53 + um("cb", "w") - 11), CB_Y - 2.4, s * 60, CB_Y - 0.6)
    stack(s * (51 + um("cb", "w") / 2), CB_Y - 1.5, 4, 5, um("cb", "w") - 18, 1.6)
    hline(4, CB_Y - 1.5, s * 60, s * 46.5, 1.0)
    stack(s * 46.5, CB_Y - 1.5, 3, 4, 0.8, 1.0)
    # vcq bypass half: vcq (top plate, tab down to x = 44), vss (bottom plate, tab below)
    put("cvcq", 0, 0, s * 1 if s > 0 else -1 - um("cvcq", "w"), CVCQ_Y)
    metal(6, s * 46, CVCQ_Y - 5.7, s * 42, CVCQ_Y + 0.4)
    metal(5, s * 46.3, CVCQ_Y - 5.7, s * 41.7, CVCQ_Y - 2.7)
    vias(5, s * 44, CVCQ_Y - 4.2, 4.0, 3.0)
    stack(s * 44, CVCQ_Y - 4.2, 3, 5, 1.0, 1.0)
    metal(5, s * 40, CVCQ_Y - 3.0, s * 30, CVCQ_Y - 0.6)
    stack(s * 35, CVCQ_Y - 2.0, 4, 5, 10, 1.6)
    vline(4, s * 46.5, CB_Y - 1.5, CVCQ_Y - 2.0, 1.0)
    hline(4, CVCQ_Y - 2.0, s * 46.5, s * 35, 1.0)

# rl halves, ABAB: qp at -9 and +3, qn at -3 and +9; qp strap on Metal4, qn strap on Metal2 (y = 56.2)
for cx, side in ((-9, "p"), (-3, "n"), (3, "p"), (9, "n")):
    lo, hi = res("rl", cx - 1.5, 44.0 + DY)
    vline(3, cx, 42.2 + DY, lo.center().y, 0.8)
    stack(cx, lo.center().y, 1, 3, 2.0, 0.3)
    hl = 4 if side == "p" else 2
    stack(cx, 42.2 + DY, min(hl, 3), max(hl, 3), 0.8, 0.8)
hline(4, 42.2 + DY, -17.5, 3, 0.8)        # qp, also out to the if cap (left half)
hline(2, 42.2 + DY, -3, 17.5, 0.8)        # qn, also out to the if cap (right half)
stack(7.9, 42.2 + DY, 2, 4, 0.8, 0.8)
# rc bar over the rl tops, under the rcm
rcm_lo, rcm_hi = res("rcm", -10, hi.top + 1.37)
metal(1, -10.5, hi.bottom, 10.5, rcm_lo.top)
# vbq feeds on the axis: lobp below, lobn above, vbq between them; the lo ports above them
p_lo, p_hi = res("rvbq", -0.5, rcm_hi.top + 1.77)
n_lo, n_hi = res("rvbq", -0.5, p_hi.top + 1.5)
LO_Y = n_hi.top + 3.3
metal(1, -0.48, p_hi.bottom, 0.48, n_lo.top)
metal(1, -1.9, p_lo.bottom - 0.25, 1.9, p_lo.top)
for x in (-1.5, 1.5):
    stack(x, p_lo.center().y - 0.1, 1, 5, 0.8, 0.8)
hline(5, p_lo.center().y - 0.1, -1.5, 1.5, 1.0)
stack(0, n_hi.center().y, 1, 3, 0.6, 0.3)
# lo feed on the axis from the top: lobn on Metal3 to the lower bar, lobp on Metal5 to the upper bar through
# two mirrored stacks; lobp turns back up over 2.12 um (half the bar pitch) so that both feeds are equally long
lo_bars = (29.66 + DY, 33.9 + DY)
vline(3, 0, lo_bars[0], LO_Y, 0.6)
stack(0, lo_bars[0], 1, 3, 0.6, 0.8)
turn = sum(lo_bars) / 2
vline(5, 0, turn, LO_Y, 0.6)
hline(5, turn, -1.5, 1.5, 0.6)
for x in (-1.5, 1.5):
    vline(5, x, turn, lo_bars[1], 0.6)
    stack(x, lo_bars[1], 1, 5, 0.8, 0.8)

# if cap halves (qp top plate, qn bottom plate) left and right of the lo feed
for s in (-1, 1):
    put("cif", 0, 0, -16 - um("cif", "w") if s < 0 else 16, CIF_Y)
    metal(4, s * 17.5 - 0.5, 42.2 + DY, s * 17.5 + 0.5, 50.7 + DY)
    stack(s * 17.5, 42.2 + DY, 2 if s > 0 else 4, 4, 0.8, 0.8)
    stack(s * 17.5, 50.7 + DY, 4, 5, 1.0, 1.0)
    metal(5, s * 19.5, 49.6 + DY, s * 15.5, 51.8 + DY if s < 0 else 53.5 + DY)
    metal(5, s * 15.6, CIF_Y + 20.5, s * 13.0, CIF_Y + 23.5)
    stack(s * 14.0, CIF_Y + 22, 4, 5, 1.6, 2.4)
vias(5, -17.5, 50.7 + DY, 4.0, 2.2)
metal(6, -19.5, 49.6 + DY, -15.5, 54.0 + DY)
metal(6, -16.5, CIF_Y + 16.5, 16.5, CIF_Y + 18.5)    # qp: the two top plates joined over the axis
hline(4, CIF_Y + 22, -14, 14, 1.0)                    # qn: the two bottom plates joined under it
# vcq halves joined: bottom plates (vss) on Metal5, top plates (vcq) on TopMetal1
metal(5, -0.5, CVCQ_Y - 0.6, 0.5, CVCQ_Y + um("cvcq", "l") + 0.6)
metal(6, -1.6, CVCQ_Y + 15, 1.6, CVCQ_Y + um("cvcq", "l") - 15)
# va on Metal4 across the axis
hline(4, 15.4 + DY, -37.5, 37.5, 0.8)
# vsnk across the axis on Metal2
hline(2, 46.48 + DY, -48, 48, 0.6)

at = {"LOBP": (5, 0, LO_Y), "LOBN": (3, 0, LO_Y), "VA": (4, 0, 15.4 + DY), "VSNK": (2, 0, 46.48 + DY), "SC": (2, 0, Y_SC), "TEST": (1, 0, tg_hi.center().y),
      "VCQ": (6, 0, CVCQ_Y + um("cvcq", "l") / 2),
      "VBQ": (1, 0, (p_hi.top + n_lo.bottom) / 2), "QP": (4, -15, 42.2 + DY), "QN": (2, 15, 42.2 + DY), "RC": (1, -6, (hi.top + rcm_lo.bottom) / 2),
      "VCC": (1, 0, rcm_hi.center().y), "VSS": (1, 0, 1.3), "RFP": (6, -82, 30), "RFN": (6, 82, 30)}
for text in PORTS:
    level, x, y = at[text]
    spot = pya.Region(pya.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(ly.dbu))
    if pya.Region(top.begin_shapes_rec(layer(M[level]))).interacting(spot).is_empty():
        raise SystemExit(f"core.py: the label {text} at ({x}, {y}) lies on no metal {level}")
    label(level, text, x, y)

os.makedirs("build/layout", exist_ok=True)
top.write("build/layout/core.gds")
with open("build/layout/core_paths.json", "w") as f:
    json.dump(paths, f, indent=1)
area = top.dbbox().area()
print(f"core: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um = {area:.0f} um2")

# a small picture of the layout ('make layout-png'): -rd png=doc/core_layout.png [-rd size=800]
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout("build/layout/core.gds", True)
    view.clear_layers()
    for (num, dt), colour, dither in (((1, 0), 0x00b000, 2), ((5, 0), 0xd00000, 3), ((128, 0), 0xff8000, 3),
                                      ((8, 0), 0x0000ff, 5), ((10, 0), 0xd000d0, 9), ((30, 0), 0x00b0b0, 6),
                                      ((50, 0), 0xc0a000, 10), ((67, 0), 0x909090, 12), ((126, 0), 0x804000, 1)):
        lp = pya.LayerPropertiesNode()
        lp.source = f"{num}/{dt}@1"
        lp.fill_color = lp.frame_color = colour
        lp.dither_pattern = dither
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    size = int(globals().get("size", 800))
    view.save_image_with_options(png, size, int(size * top.dbbox().height() / top.dbbox().width()), 0, 0, 0, pya.DBox(), False)
    print(f"wrote {png}")
