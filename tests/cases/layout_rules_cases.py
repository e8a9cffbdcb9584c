"""Small SG13G2 layouts with known answers for kaumix.layout_rules, written with klayout.db.

Each function writes one GDS (cell "core", dbu 1 nm) and returns its path; boxes are in um."""

import json
import math

import klayout.db as db

from kaumix.layout_rules import LAYERS


def write(path, shapes, cell="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def paths_file(path, entries):
    """entries: (name, side, from layer, from box, to layer, to box)."""
    data = [{"name": name, "side": side, "from": {"layer": la, "box": list(ba)}, "to": {"layer": lb, "box": list(bb)}}
            for name, side, la, ba, lb, bb in entries]
    path.write_text(json.dumps(data))
    return path


def tie(x, y, w=1.0, h=0.5):
    """A substrate tie: Activ under pSD."""
    return {"Activ": [(x, y, x + w, y + h)], "pSD": [(x - 0.1, y - 0.1, x + w + 0.1, y + h + 0.1)]}


def merge(*parts):
    out = {}
    for part in parts:
        for name, boxes in part.items():
            out.setdefault(name, []).extend(boxes)
    return out


def base():
    """Tie at (0..1, 0..0.5), N+ at (10.5..11, 0..0.5): farthest N+ point 10 um from the tie;
    Metal1 and Metal2 neighbours of wide lines exactly at the limits (0.22, 0.24 um)."""
    return merge(tie(0, 0), {
        "Activ": [(10.5, 0, 11, 0.5)],
        "Metal1": [(0, 5, 0.5, 10), (0.72, 5, 0.88, 7)],
        "Metal2": [(0, 5, 0.5, 10), (0.74, 5, 0.94, 7)],
    })


def passing(path):
    return write(path, base())


def lu_b_far(path):
    """N+ 0.5 x 0.5 um whose nearest point is 25 um from the tie: farthest point 25.5 um."""
    return write(path, merge(base(), {"Activ": [(26, 0, 26.5, 0.5)]}))


def lu_b_two(path, far_left):
    """Tie at x 0..1; N+ with farthest points 12 and 18 um away, the 18 um one on the left or right."""
    near, far = 12.0, 18.0
    left, right = (far, near) if far_left else (near, far)
    return write(path, merge(tie(0, 0), {"Metal1": [(0, 5, 0.16, 6)],
                                         "Activ": [(-left, 0, -left + 0.5, 0.5), (1 + right - 0.5, 0, 1 + right, 0.5)]}))


def lu_b_between(path):
    """N+ strip x 2..42 between ties ending at x 1 and starting at x 43.01: farthest point inside the
    strip, 21.005 um from both."""
    return write(path, merge(tie(0, 0), tie(43.01, 0), {"Metal1": [(0, 5, 0.16, 6)], "Activ": [(2, 0, 42, 0.5)]}))


def lu_b_excluded(path):
    """N+ 40 um away but inside NWell, N+ under nSD.block, and P+ inside NWell (not a tie) far away."""
    return write(path, merge(base(), {"Activ": [(40, 0, 40.5, 0.5), (40, 5, 40.5, 5.5), (60, 0, 61, 0.5)],
                                      "NWell": [(39, -1, 42, 1), (59, -1, 62, 1)], "nSD.block": [(39.9, 4.9, 40.6, 5.6)],
                                      "pSD": [(59.9, -0.1, 61.1, 0.6)]}))


def wide(path, layer, lines):
    return write(path, merge(base(), {layer: lines}))


def strips(path):
    """Metal1 strips 0.5 um wide off the grid (y 0.013..0.513): 10 squares (x 0..6) and 20 squares
    (x 0..11) between end boxes 0.5 um long; a Metal2 strip of 10 squares; two Metal1 islands."""
    y0, y1 = 20.013, 20.513
    return write(path, merge(base(), {
        "Metal1": [(0, y0, 6, y1), (0, y0 + 2, 11, y1 + 2), (0, 30, 1, 31), (3, 30, 4, 31)],
        "Metal2": [(0, y0 + 4, 6, y1 + 4)],
    }))


STRIP_10 = ("Metal1", (0, 20, 0.5, 20.6), "Metal1", (5.5, 20, 6, 20.6))
STRIP_20 = ("Metal1", (0, 22, 0.5, 22.6), "Metal1", (10.5, 22, 11, 22.6))
STRIP_M2 = ("Metal2", (0, 24, 0.5, 24.6), "Metal2", (5.5, 24, 6, 24.6))
ISLANDS = ("Metal1", (0, 30, 1, 31), "Metal1", (3, 30, 4, 31))
NO_METAL = ("Metal1", (50, 50, 51, 51), "Metal1", (5.5, 20, 6, 20.6))


def vias(path):
    """Metal1 and Metal2 squares 1 um, stacked, joined by one Via1 (x 0..1) or two (x 3..4):
    with each square held whole, 9 and 4.5 ohm; a TopMetal1/TopMetal2 pair with one TopVia2."""
    cut = 0.19
    return write(path, merge(base(), {
        "Metal1": [(0, 40, 1, 41), (3, 40, 4, 41)],
        "Metal2": [(0, 40, 1, 41), (3, 40, 4, 41)],
        "Via1": [(0.4, 40.4, 0.4 + cut, 40.4 + cut), (3.1, 40.1, 3.1 + cut, 40.1 + cut), (3.6, 40.6, 3.6 + cut, 40.6 + cut)],
        "TopMetal1": [(10, 40, 12, 42)],
        "TopMetal2": [(10, 40, 12, 42)],
        "TopVia2": [(10.55, 40.55, 11.45, 41.45)],
    }))


ONE_VIA = ("Metal1", (0, 40, 1, 41), "Metal2", (0, 40, 1, 41))
TWO_VIAS = ("Metal1", (3, 40, 4, 41), "Metal2", (3, 40, 4, 41))
TOP_VIA = ("TopMetal1", (10, 40, 12, 42), "TopMetal2", (10, 40, 12, 42))


def diagonal(path, length):
    """Metal1 strip 1 um wide at 45 degrees, length um between its end corners; returns the path and
    the (from, to) boxes, which hold each end up to the corner on the centre line."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for name, boxes in base().items():
        for box in boxes:
            top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    half, run, x0 = 0.5 / math.sqrt(2), length / math.sqrt(2), 50.0
    corners = [(x0 - half, x0 + half), (x0 + half, x0 - half), (x0 + run + half, x0 + run - half), (x0 + run - half, x0 + run + half)]
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DPolygon([db.DPoint(x, y) for x, y in corners]))
    layout.write(str(path))
    hold = half
    return path, ("Metal1", (x0 - 1, x0 - 1, x0 + hold, x0 + hold), "Metal1", (x0 + run - hold, x0 + run - hold, x0 + run + 1, x0 + run + 1))
