"""Layout checks on IHP SG13G2: latch-up rule LU.b, the spacing beside wide metal, and the resistance of
return paths by a field solution of the drawn metal.

    python3 -m kaumix.layout_rules GDS [--cell core] [--paths PATHS.json] [--grid UM]

Prints `name = number` figures and one line a violation. Exits 1 on a violation, 2 when it cannot run
(missing or unreadable file, missing cell or layer, garbled paths file, boxes on no metal or unconnected)."""

import argparse
import json
import math
import os
import re
import sys

import numpy as np
import klayout.db as db

# layer/datatype: $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp, and
# drc/rule_decks/layers_def.drc of the same tech folder
LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21),
    "DigiSub": (60, 0), "IND": (27, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

# LU.b limit, drc/rule_decks/sg13g2_tech_default.json "LU_b"
LU_B_UM = 20.0

# (rule, layer, space, line wider than, run above) in um: sg13g2_tech_default.json M1_e/M1_f, Mn_e/Mn_f,
# TM2_bR, as the kit's beol/5_16_metal1.drc, 5_17_metaln.drc and 5_25_topmetal2.drc name them
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for _n in range(2, 6):
    WIDE_RULES += [(f"M{_n}.e", f"Metal{_n}", 0.24, 0.39, 1.0), (f"M{_n}.f", f"Metal{_n}", 0.6, 10.0, 10.0)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# ohm/sq, RPSQ of libs.tech/parasitics/itf/sg13g2_typ.itf (magic/ihp-sg13g2-extract.tech agrees)
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
             "TopMetal1": 0.018, "TopMetal2": 0.011}
METALS = list(SHEET_OHM)
# (via, lower, upper, ohm a cut, cut area um2): VIA lines (RPV, AREA) of the same itf file
VIAS = [("Via1", "Metal1", "Metal2", 9.0, 0.0361), ("Via2", "Metal2", "Metal3", 9.0, 0.0361),
        ("Via3", "Metal3", "Metal4", 9.0, 0.0361), ("Via4", "Metal4", "Metal5", 9.0, 0.0361),
        ("TopVia1", "Metal5", "TopMetal1", 2.2, 0.1764), ("TopVia2", "TopMetal1", "TopMetal2", 1.1, 0.81)]

PATH_DELTA_OHM = 0.5


class LayoutError(Exception):
    """The check cannot run on what it was given."""


def load(gds, cell_name=None):
    if not os.path.isfile(gds):
        raise LayoutError(f"no layout file {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as err:
        raise LayoutError(f"cannot read {gds}: {err}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"no cell {cell_name} in {gds}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{gds} has {len(tops)} top cells: name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, name, required=False):
    """The merged shapes of a drawing layer under cell, flat."""
    index = layout.find_layer(*LAYERS[name])
    found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if required and found.is_empty():
        raise LayoutError(f"layer {name} {LAYERS[name][0]}/{LAYERS[name][1]} has no shapes in {cell.name}")
    return found.merged()


def trapezoids(reg):
    """Rows (y0, y1, xl0, xl1, xr0, xr1) of the horizontal trapezoids of a region, in its units."""
    rows = []
    for poly in reg.decompose_trapezoids_to_region().each():
        pts = [(p.x, p.y) for p in poly.each_point_hull()]
        ys = [y for _, y in pts]
        y0, y1 = min(ys), max(ys)
        bottom = sorted(x for x, y in pts if y == y0)
        top = sorted(x for x, y in pts if y == y1)
        rows.append((y0, y1, bottom[0], top[0], bottom[-1], top[-1]))
    return np.array(rows, float).reshape(-1, 6)


# ---------------------------------------------------------------- LU.b

def nplus_and_ties(layout, cell):
    """N+ region and substrate tie as the kit's drc/ihp-sg13g2.drc derives them:
    pwell = CHIP - PWell.block - NWell - DigiSub rim; nactiv = Activ - (pSD + nSD.block);
    pactiv = Activ & pSD; nact_fet = nactiv & pwell (N+ outside NWell); ptap = pactiv & pwell (tie).
    LU.b is rule_decks/feol/7_2_latchup.drc: nact_fet farther than LU_b from ptap."""
    activ = region(layout, cell, "Activ", required=True)
    psd = region(layout, cell, "pSD", required=True)
    digisub = region(layout, cell, "DigiSub")
    rim = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    outside = region(layout, cell, "NWell") + region(layout, cell, "PWell.block") + rim
    nplus = (activ - (psd + region(layout, cell, "nSD.block"))) - outside
    ties = (activ & psd) - outside
    return nplus.merged(), ties.merged()


def segment_distance(points, edges):
    """Distance of each point (n, 2) to the nearest segment of edges (m, 4)."""
    best = np.full(len(points), np.inf)
    if len(edges) == 0:
        return best
    a, d = edges[:, :2], edges[:, 2:] - edges[:, :2]
    dd = np.maximum((d * d).sum(1), 1e-30)
    chunk = max(1, 500_000 // len(edges))
    for start in range(0, len(points), chunk):
        p = points[start:start + chunk, None, :]
        t = np.clip(((p - a) * d).sum(2) / dd, 0.0, 1.0)
        q = a + t[..., None] * d
        best[start:start + chunk] = np.sqrt(((p - q) ** 2).sum(2)).min(1)
    return best


def sample_points(traps, step):
    """Points of a set of trapezoids (um): a lattice of pitch step, each row's two ends, and the corners."""
    out = [traps[:, [2, 0]], traps[:, [4, 0]], traps[:, [3, 1]], traps[:, [5, 1]]]
    for y0, y1, xl0, xl1, xr0, xr1 in traps:
        ys = np.arange(math.ceil(y0 / step), math.floor(y1 / step) + 1) * step
        ys = ys[(ys >= y0) & (ys <= y1)]
        if ys.size == 0:
            continue
        t = (ys - y0) / (y1 - y0) if y1 > y0 else np.zeros_like(ys)
        xl, xr = xl0 + t * (xl1 - xl0), xr0 + t * (xr1 - xr0)
        out += [np.column_stack([xl, ys]), np.column_stack([xr, ys])]
        first = np.ceil(xl / step).astype(np.int64)
        count = np.maximum(np.floor(xr / step).astype(np.int64) - first + 1, 0)
        if count.sum():
            row = np.repeat(np.arange(ys.size), count)
            col = np.arange(count.sum()) - np.repeat(np.cumsum(count) - count, count) + np.repeat(first, count)
            out.append(np.column_stack([col * step, ys[row]]))
    return np.concatenate(out)


def lu_b(layout, cell, limit=LU_B_UM, step=0.01, max_samples=300_000):
    """Largest distance (um) from any part of an N+ region outside NWell to a substrate tie, with
    the violations: [(x1, y1, x2, y2) of the part beyond limit, its largest distance)]. Exact where
    the farthest point is a corner; elsewhere to within the sample step (coarsened past max_samples)."""
    dbu = layout.dbu
    nplus, ties = nplus_and_ties(layout, cell)
    edges = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in ties.edges().each()], float).reshape(-1, 4) * dbu
    step = max(step, math.sqrt(nplus.area() * dbu * dbu / max_samples))
    result = {"regions": nplus.count(), "max_um": 0.0, "at": None, "violations": [], "step_um": step}
    for poly in nplus.each():
        pts = sample_points(trapezoids(db.Region(poly)) * dbu, step)
        box = poly.bbox()
        lo, hi = np.array([box.left, box.bottom]) * dbu, np.array([box.right, box.top]) * dbu
        near = edges
        if len(edges):
            # only ties that can be nearest to some point of this region
            reach = segment_distance(((lo + hi) / 2)[None, :], edges)[0] + np.hypot(*(hi - lo)) / 2
            elo, ehi = np.minimum(edges[:, :2], edges[:, 2:]), np.maximum(edges[:, :2], edges[:, 2:])
            gap = np.maximum(np.maximum(elo - hi, lo - ehi), 0.0)
            near = edges[np.hypot(gap[:, 0], gap[:, 1]) <= reach + 1e-9]
        dist = segment_distance(pts, near)
        k = int(np.argmax(dist))
        if dist[k] > result["max_um"] or result["at"] is None:
            result["max_um"], result["at"] = float(dist[k]), tuple(pts[k])
        bad = dist > limit + 1e-9
        if bad.any():
            part = pts[bad]
            result["violations"].append((*part.min(0), *part.max(0), float(dist[bad].max())))
    return result


# ---------------------------------------------------------------- spacing beside wide lines

def wide_spacing(layout, cell):
    """Violations [(rule, layer, space um, limit um, (x1, y1, x2, y2) um)] of the spacing beside wide
    lines. As the kit's decks: the wide part is the metal opened by half the width; a neighbour edge
    closer than the limit over a projection above the run fails. Unlike the kit's shielded sep, two
    wide lines facing each other are caught too (their own wide edges shield them there)."""
    dbu = layout.dbu
    region(layout, cell, "Metal1", required=True)
    found = []
    for rule, layer, space, width, run in WIDE_RULES:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue
        core = metal - region(layout, cell, "IND") if layer == "TopMetal2" else metal  # TM2.bR: not in IND
        half = round(width / 2 / dbu)
        wide = core.sized(-half).sized(half)
        if wide.is_empty():
            continue
        limit, min_run = round(space / dbu), round(run / dbu) + 1
        pairs = metal.separation_check(wide, limit, False, db.Region.Euclidian, None, min_run, None, True)
        pairs += wide.space_check(limit, False, db.Region.Euclidian, None, min_run, None, True)
        places = pairs.polygons(0).merged()
        for place in places.each():
            inside = [p.distance() for p in pairs.each() if place.bbox().contains(p.bbox().center())]
            box = place.bbox()
            found.append((rule, layer, min(inside) * dbu, space,
                          (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)))
    return found


# ---------------------------------------------------------------- return-path resistance

def read_paths(path):
    """Path pairs [(name, p entry, n entry)] of a paths file, checked, and the cell it names (or None).
    The file is a list of {name, side, from: {layer, box}, to: {layer, box}} (boxes in um), or an
    object {"paths": that list, "unit": "um", "cell": name} whose unit and cell may be left out."""
    if not os.path.isfile(path):
        raise LayoutError(f"no paths file {path}")
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except (ValueError, UnicodeDecodeError) as err:
        raise LayoutError(f"cannot parse {path}: {err}") from None
    cell = None
    if isinstance(data, dict):
        if "paths" not in data or not set(data) <= {"paths", "unit", "cell"}:
            raise LayoutError(f"{path}: an object needs paths, and may have only unit and cell beside it")
        if data.get("unit", "um") != "um":
            raise LayoutError(f"{path}: unit {data['unit']!r} is not um")
        cell = data.get("cell")
        if cell is not None and not isinstance(cell, str):
            raise LayoutError(f"{path}: cell must be a name")
        data = data["paths"]
    if not isinstance(data, list) or not data:
        raise LayoutError(f"{path}: not a list of path entries")
    sides = {}
    for n, entry in enumerate(data):
        where = f"{path} entry {n}"
        if not isinstance(entry, dict) or set(entry) != {"name", "side", "from", "to"}:
            raise LayoutError(f"{where}: needs exactly name, side, from, to")
        name, side = entry["name"], entry["side"]
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise LayoutError(f"{where}: bad name {name!r}")
        if side not in ("p", "n"):
            raise LayoutError(f"{where}: side must be p or n, not {side!r}")
        for end in ("from", "to"):
            spec = entry[end]
            if not isinstance(spec, dict) or set(spec) != {"layer", "box"}:
                raise LayoutError(f"{where}: {end} needs exactly layer and box")
            if not isinstance(spec["layer"], str) or spec["layer"] not in SHEET_OHM:
                raise LayoutError(f"{where}: {end} layer {spec['layer']!r} is not one of {', '.join(METALS)}")
            box = spec["box"]
            if (not isinstance(box, list) or len(box) != 4
                    or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in box)
                    or not all(math.isfinite(v) for v in box) or box[0] >= box[2] or box[1] >= box[3]):
                raise LayoutError(f"{where}: {end} box must be [x1, y1, x2, y2] with x1 < x2, y1 < y2")
        if (name, side) in sides:
            raise LayoutError(f"{where}: a second {side} side of {name}")
        sides[(name, side)] = entry
    names = list(dict.fromkeys(name for name, _ in sides))
    for name in names:
        for side in ("p", "n"):
            if (name, side) not in sides:
                raise LayoutError(f"{path}: {name} has no {side} side")
    return [(name, sides[(name, "p")], sides[(name, "n")]) for name in names], cell


def um_box(layout, box):
    return db.Box(*(round(v / layout.dbu) for v in box))


def net_of(metal, vias, layer, box):
    """The metal and vias connected to what layer holds under box: {layer: Region}."""
    seed = metal[layer].overlapping(db.Region(box))
    if seed.is_empty():
        raise LayoutError(f"box {box} touches no {layer}")
    net = {name: db.Region() for name in METALS}
    net[layer] = seed
    grown = True
    while grown:
        grown = False
        for via, lower, upper, _, _ in VIAS:
            for here, there in ((lower, upper), (upper, lower)):
                cuts = vias[via].interacting(net[here])
                more = metal[there].interacting(cuts) if not cuts.is_empty() else db.Region()
                total = (net[there] + more).merged()
                if total.area() > net[there].area():
                    net[there], grown = total, True
    cuts = {via: vias[via].interacting(net[lower]).interacting(net[upper]) for via, lower, upper, _, _ in VIAS}
    return net, cuts


def coverage(traps, h, row0, col0, shape):
    """Fraction of each grid pixel covered by the trapezoids (grid units, pixel (r, c) spans
    [col0 + c, col0 + c + 1] x [row0 + r, row0 + r + 1]): exact for boxes."""
    cov = np.zeros(shape)
    for y0, y1, xl0, xl1, xr0, xr1 in traps / h:
        rows = np.arange(math.floor(y0), math.ceil(y1))
        a, b = np.maximum(rows, y0), np.minimum(rows + 1, y1)
        t = ((a + b) / 2 - y0) / (y1 - y0)
        xl, xr = xl0 + t * (xl1 - xl0), xr0 + t * (xr1 - xr0)
        cols = np.arange(math.floor(xl.min()), math.ceil(xr.max()))
        over = np.clip(np.minimum(xr[:, None], cols + 1) - np.maximum(xl[:, None], cols), 0.0, 1.0)
        cov[rows[0] - row0:rows[-1] + 1 - row0, cols[0] - col0:cols[-1] + 1 - col0] += over * (b - a)[:, None]
    return np.minimum(cov, 1.0)


class Grid:
    """Vertex-node resistor network of one layer's net metal: each pixel joins its four corners with
    coverage / (2 Rsh) along each of its four sides (one square per full pixel)."""

    def __init__(self, reg, h, rsh, first_id):
        box = reg.bbox()
        self.h = h
        self.row0, self.col0 = math.floor(box.bottom / h), math.floor(box.left / h)
        shape = (math.ceil(box.top / h) - self.row0, math.ceil(box.right / h) - self.col0)
        self.cov = coverage(trapezoids(reg), h, self.row0, self.col0, shape)
        pad = np.pad(self.cov, 1)
        ny, nx = shape
        gh = (pad[0:ny + 1, 1:nx + 1] + pad[1:ny + 2, 1:nx + 1]) / (2 * rsh)
        gv = (pad[1:ny + 1, 0:nx + 1] + pad[1:ny + 1, 1:nx + 2]) / (2 * rsh)
        alive = (pad[:-1, :-1] + pad[1:, :-1] + pad[:-1, 1:] + pad[1:, 1:]) > 0
        self.ids = np.full(alive.shape, -1, np.int64)
        self.ids[alive] = first_id + np.arange(alive.sum())
        self.count = int(alive.sum())
        r, c = np.nonzero(alive)
        self.rows, self.cols = r + self.row0, c + self.col0
        r, c = np.nonzero(gh > 0)
        links = [(self.ids[r, c], self.ids[r, c + 1], gh[r, c])]
        r, c = np.nonzero(gv > 0)
        links.append((self.ids[r, c], self.ids[r + 1, c], gv[r, c]))
        self.links = links

    def node(self, rows, cols):
        """Ids of vertices at global lattice (rows, cols); -1 where none."""
        r, c = rows - self.row0, cols - self.col0
        inside = (r >= 0) & (r < self.ids.shape[0]) & (c >= 0) & (c < self.ids.shape[1])
        out = np.full(r.shape, -1, np.int64)
        out[inside] = self.ids[r[inside], c[inside]]
        return out

    def box_nodes(self, box):
        """Metal vertices inside the closed box (global units); where none, the corners of the metal
        pixels that overlap it. A box edge off the grid moves by up to half a step."""
        h = self.h
        rows = np.arange(math.ceil(box.bottom / h), math.floor(box.top / h) + 1)
        cols = np.arange(math.ceil(box.left / h), math.floor(box.right / h) + 1)
        ids = self.node(*np.meshgrid(rows, cols, indexing="ij")).ravel()
        if (ids >= 0).any():
            return np.unique(ids[ids >= 0])
        r0, r1 = max(math.floor(box.bottom / h), self.row0), min(math.ceil(box.top / h), self.row0 + self.cov.shape[0])
        c0, c1 = max(math.floor(box.left / h), self.col0), min(math.ceil(box.right / h), self.col0 + self.cov.shape[1])
        if r0 >= r1 or c0 >= c1:
            return np.zeros(0, np.int64)
        r, c = np.nonzero(self.cov[r0 - self.row0:r1 - self.row0, c0 - self.col0:c1 - self.col0] > 0)
        r, c = r + r0, c + c0
        ids = np.concatenate([self.node(r + dr, c + dc) for dr in (0, 1) for dc in (0, 1)])
        return np.unique(ids[ids >= 0])


def component(n, a, b, seeds):
    """Mask of the nodes joined to seeds."""
    src, dst = np.concatenate([a, b]), np.concatenate([b, a])
    order = np.argsort(src, kind="stable")
    dst = dst[order]
    indptr = np.searchsorted(src[order], np.arange(n + 1))
    seen = np.zeros(n, bool)
    seen[seeds] = True
    frontier = np.unique(seeds)
    while frontier.size:
        start, count = indptr[frontier], indptr[frontier + 1] - indptr[frontier]
        total = int(count.sum())
        if total == 0:
            break
        idx = np.repeat(start - (np.cumsum(count) - count), count) + np.arange(total)
        near = dst[idx]
        frontier = np.unique(near[~seen[near]])
        seen[frontier] = True
    return seen


class Multigrid:
    """Preconditioner of the conjugate gradients: a symmetric V-cycle of aggregation multigrid (each
    level joins 2 x 2 vertices of a layer; weighted Jacobi smoothing; the last level inverted)."""

    def __init__(self, d, ea, eb, eg, where, smallest=50, omega=0.8, sweeps=1):
        self.omega, self.sweeps, self.levels = omega, sweeps, []
        span = 1 << 26
        while len(d) > smallest:
            where = np.column_stack([where[:, 0], where[:, 1] >> 1, where[:, 2] >> 1])
            low = where.min(0)
            key = (where[:, 0] * span + where[:, 1] - low[1]) * span + where[:, 2] - low[2]
            _, first, agg = np.unique(key, return_index=True, return_inverse=True)
            agg, nc = agg.ravel(), len(first)
            if nc > 0.8 * len(d):
                break
            inner = agg[ea] == agg[eb]
            dc = np.bincount(agg, d, nc) - 2 * np.bincount(agg[ea[inner]], eg[inner], nc)
            ca, cb = agg[ea[~inner]], agg[eb[~inner]]
            pair, pick = np.unique(np.minimum(ca, cb) * nc + np.maximum(ca, cb), return_inverse=True)
            self.levels.append((d, ea, eb, eg, agg, nc))
            d, ea, eb, eg, where = dc, pair // nc, pair % nc, np.bincount(pick.ravel(), eg[~inner], len(pair)), where[first]
        matrix = np.diag(d)
        np.add.at(matrix, (ea, eb), -eg)
        np.add.at(matrix, (eb, ea), -eg)
        self.inverse = np.linalg.inv(matrix)

    @staticmethod
    def product(d, ea, eb, eg, x):
        n = len(d)
        return d * x - np.bincount(ea, eg * x[eb], n) - np.bincount(eb, eg * x[ea], n)

    def __call__(self, r, k=0):
        if k == len(self.levels):
            return (self.inverse * r).sum(1)  # not BLAS: its threads crawl on a loaded machine
        d, ea, eb, eg, agg, nc = self.levels[k]
        x = self.omega * r / d
        for _ in range(self.sweeps - 1):
            x += self.omega * (r - self.product(d, ea, eb, eg, x)) / d
        coarse = self(np.bincount(agg, r - self.product(d, ea, eb, eg, x), nc), k + 1)
        x += coarse[agg]
        for _ in range(self.sweeps):
            x += self.omega * (r - self.product(d, ea, eb, eg, x)) / d
        return x


def solve(n, a, b, g, source, sink, where=None, rtol=1e-8, max_iter=20_000):
    """Resistance between node sets source and sink of the network (a, b, g), and the node voltages:
    conjugate gradients on the free nodes, source at 1 V and sink at 0 V, preconditioned by multigrid
    where the nodes' (layer, row, column) are given, else by their diagonal."""
    keep = component(n, a, b, source)
    if not keep[sink].any():
        raise LayoutError("the from and to boxes are not joined by the rasterised metal")
    fixed = np.zeros(n, bool)
    fixed[source] = fixed[sink] = True
    volt = np.zeros(n)
    volt[source] = 1.0
    free = keep & ~fixed
    index = np.full(n, -1, np.int64)
    index[free] = np.arange(free.sum())
    m = int(free.sum())
    diag = np.bincount(a, g, n) + np.bincount(b, g, n)
    both = free[a] & free[b]
    fa, fb, fg = index[a[both]], index[b[both]], g[both]
    rhs = np.zeros(m)
    for p, q in ((a, b), (b, a)):
        sel = free[p] & fixed[q]
        rhs += np.bincount(index[p[sel]], g[sel] * volt[q[sel]], m)
    d = diag[free]

    def apply(x):
        return d * x - np.bincount(fa, fg * x[fb], m) - np.bincount(fb, fg * x[fa], m)

    def dot(u, v):  # not BLAS: its threads crawl on a loaded machine
        return float((u * v).sum())

    x = np.zeros(m)
    if m:
        precondition = (lambda res: res / d) if where is None else Multigrid(d, fa, fb, fg, where[free])
        r = rhs - apply(x)
        z = precondition(r)
        p = z.copy()
        rz = dot(r, z)
        limit = (rtol * rtol) * dot(rhs, rhs)
        for _ in range(max_iter):
            if dot(r, r) <= limit:
                break
            ap = apply(p)
            alpha = rz / dot(p, ap)
            x += alpha * p
            r -= alpha * ap
            z = precondition(r)
            rz, rz_old = dot(r, z), rz
            p = z + (rz / rz_old) * p
        else:
            raise LayoutError(f"the field solution did not converge in {max_iter} iterations")
    volt[free] = x
    # conductance from the dissipated power at 1 V: its error is second order in the voltages'
    power = (g * (volt[a] - volt[b]) ** 2)[keep[a] & keep[b]].sum()
    if power <= 0:
        raise LayoutError("no current flows between the from and to boxes")
    return 1.0 / power, volt


class Network:
    """Resistor network of a net (metal per layer, via cuts) on a grid of h dbu."""

    def __init__(self, net, cuts, h, dbu):
        self.h, self.grids, self.count = h, {}, 0
        for name in METALS:
            if not net[name].is_empty():
                self.grids[name] = Grid(net[name], h, SHEET_OHM[name], self.count)
                self.count += self.grids[name].count
        links = [link for grid in self.grids.values() for link in grid.links]
        pixel_um2 = (h * dbu) ** 2
        for via, lower, upper, ohm, area in VIAS:
            if cuts[via].is_empty():
                continue
            box = cuts[via].bbox()
            row0, col0 = math.floor(box.bottom / h), math.floor(box.left / h)
            shape = (math.ceil(box.top / h) - row0, math.ceil(box.right / h) - col0)
            cov = coverage(trapezoids(cuts[via]), h, row0, col0, shape)
            r, c = np.nonzero(cov > 0)
            # conductance by cut area: one cut of the itf's AREA gives 1 / RPV, shared by four corners
            share = cov[r, c] * pixel_um2 / (ohm * area) / 4
            r, c = r + row0, c + col0
            for dr in (0, 1):
                for dc in (0, 1):
                    lo, hi = self.grids[lower].node(r + dr, c + dc), self.grids[upper].node(r + dr, c + dc)
                    ok = (lo >= 0) & (hi >= 0)
                    links.append((lo[ok], hi[ok], share[ok]))
        self.where = np.concatenate([np.column_stack([np.full(grid.count, METALS.index(name)), grid.rows, grid.cols])
                                     for name, grid in self.grids.items()]).astype(np.int64)
        self.a = np.concatenate([link[0] for link in links])
        self.b = np.concatenate([link[1] for link in links])
        self.g = np.concatenate([link[2] for link in links]).astype(float)


def path_resistance(layout, metal, vias, entry, h):
    """Resistance (ohm) from entry's from box to its to box over the connected metal, on a grid of h dbu."""
    start, end = entry["from"], entry["to"]
    from_box, to_box = um_box(layout, start["box"]), um_box(layout, end["box"])
    net, cuts = net_of(metal, vias, start["layer"], from_box)
    if net[end["layer"]].overlapping(db.Region(to_box)).is_empty():
        if metal[end["layer"]].overlapping(db.Region(to_box)).is_empty():
            raise LayoutError(f"{entry['name']} {entry['side']}: to box {end['box']} touches no {end['layer']}")
        raise LayoutError(f"{entry['name']} {entry['side']}: the from and to boxes are not connected")
    network = Network(net, cuts, h, layout.dbu)
    source = network.grids[start["layer"]].box_nodes(from_box)
    sink = network.grids[end["layer"]].box_nodes(to_box)
    if np.intersect1d(source, sink).size:
        raise LayoutError(f"{entry['name']} {entry['side']}: the from and to boxes share metal")
    return solve(network.count, network.a, network.b, network.g, source, sink, network.where)[0]


def net_area_um2(layout, metal, vias, entry):
    net, _ = net_of(metal, vias, entry["from"]["layer"], um_box(layout, entry["from"]["box"]))
    return sum(reg.area() for reg in net.values()) * layout.dbu ** 2


def paths(layout, cell, entries, grid_um=0.1, max_nodes=400_000):
    """[(name, grid um, p ohm, n ohm)] of the path pairs; the grid is coarsened to keep the nodes in bound."""
    metal = {name: region(layout, cell, name) for name in METALS}
    vias = {via: region(layout, cell, via) for via, *_ in VIAS}
    for name, *sides in entries:
        for entry in sides:
            for end in ("from", "to"):
                if metal[entry[end]["layer"]].is_empty():
                    raise LayoutError(f"{name} {entry['side']}: layer {entry[end]['layer']} has no shapes in {cell.name}")
    out = []
    for name, p_side, n_side in entries:
        area = max(net_area_um2(layout, metal, vias, e) for e in (p_side, n_side))
        h = max(1, round(grid_um / layout.dbu))
        while area / (h * layout.dbu) ** 2 > max_nodes:
            h *= 2
        out.append((name, h * layout.dbu, path_resistance(layout, metal, vias, p_side, h),
                    path_resistance(layout, metal, vias, n_side, h)))
    return out


# ---------------------------------------------------------------- command

def place(box):
    return "({:.3f}, {:.3f}; {:.3f}, {:.3f}) um".format(*box)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaumix.layout_rules", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--paths", help="JSON list of return-path pairs")
    parser.add_argument("--grid", type=float, default=0.1, help="field-solution grid, um (default 0.1)")
    args = parser.parse_args(argv)
    try:
        if not args.grid > 0:
            raise LayoutError("--grid must be positive")
        entries, named = read_paths(args.paths) if args.paths else ([], None)
        if args.cell and named and args.cell != named:
            raise LayoutError(f"--cell {args.cell} but {args.paths} is for cell {named}")
        layout, cell = load(args.gds, args.cell or named)
        latch = lu_b(layout, cell)
        wide = wide_spacing(layout, cell)
        pairs = paths(layout, cell, entries, args.grid)
    except LayoutError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    except RuntimeError as err:  # klayout
        print(f"error: {err}", file=sys.stderr)
        return 2
    for x1, y1, x2, y2, far in latch["violations"]:
        print(f"LU.b violation: N+ {place((x1, y1, x2, y2))} lies up to {far:.3f} um from a substrate tie "
              f"(limit {LU_B_UM:g} um)")
    if latch["at"] is not None:
        print("LU.b farthest N+ point at ({:.3f}, {:.3f}) um".format(*latch["at"]))
    print(f"lu_b_nplus_regions = {latch['regions']}")
    print(f"lu_b_max_distance_um = {latch['max_um']:.4f}")
    print(f"lu_b_violations = {len(latch['violations'])}")
    for rule, layer, space, limit, box in wide:
        print(f"{rule} violation: {layer} space {space:.3f} um beside a wide line (limit {limit:g} um) at {place(box)}")
    print(f"wide_space_violations = {len(wide)}")
    failed = bool(latch["violations"] or wide)
    bad_paths = 0
    for name, h, p_ohm, n_ohm in pairs:
        delta = p_ohm - n_ohm
        print(f"path_{name}_grid_um = {h:g}")
        print(f"path_{name}_p_ohm = {p_ohm:.4f}")
        print(f"path_{name}_n_ohm = {n_ohm:.4f}")
        print(f"path_{name}_delta_ohm = {round(delta, 4) + 0.0:.4f}")  # no -0.0000
        if abs(delta) > PATH_DELTA_OHM:
            bad_paths += 1
            print(f"path violation: {name} p - n = {delta:.4f} ohm (limit +-{PATH_DELTA_OHM:g} ohm)")
    if entries:
        print(f"path_violations = {bad_paths}")
    return 1 if failed or bad_paths else 0


if __name__ == "__main__":
    sys.exit(main())
