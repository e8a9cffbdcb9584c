import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kaumix import layout_rules as lr

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import layout_rules_cases as cases  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech"
RSH_M1 = 0.110


def run(capsys, *argv):
    code = lr.main([str(a) for a in argv])
    out = capsys.readouterr().out
    figures = {m[0]: float(m[1]) for m in re.findall(r"^(\w+) = (\S+)$", out, re.M)}
    return code, figures, out


def test_passing_layout(tmp_path, capsys):
    code, fig, out = run(capsys, cases.passing(tmp_path / "a.gds"))
    assert code == 0, out
    assert fig["lu_b_max_distance_um"] == pytest.approx(10.0, abs=1e-6)
    assert fig["lu_b_nplus_regions"] == 1
    assert fig["lu_b_violations"] == 0 and fig["wide_space_violations"] == 0


def test_lu_b_far(tmp_path, capsys):
    code, fig, out = run(capsys, cases.lu_b_far(tmp_path / "a.gds"))
    assert code == 1
    assert fig["lu_b_max_distance_um"] == pytest.approx(25.5, abs=1e-6)
    assert fig["lu_b_violations"] == 1
    assert "LU.b violation: N+ (26.000, 0.000; 26.500, 0.500) um lies up to 25.500 um" in out


@pytest.mark.parametrize("far_left", [True, False])
def test_lu_b_worst_in_both_orders(tmp_path, capsys, far_left):
    code, fig, out = run(capsys, cases.lu_b_two(tmp_path / "a.gds", far_left))
    assert code == 0, out
    assert fig["lu_b_max_distance_um"] == pytest.approx(18.0, abs=1e-6)
    assert fig["lu_b_nplus_regions"] == 2


def test_lu_b_farthest_inside(tmp_path, capsys):
    code, fig, out = run(capsys, cases.lu_b_between(tmp_path / "a.gds"))
    assert code == 1
    assert fig["lu_b_max_distance_um"] == pytest.approx(21.005, abs=0.008)
    assert re.search(r"LU.b violation: N\+ \((20\.9|21\.0)\d+, 0.000; (22\.9|23\.0)\d+, 0.500\) um", out), out


def test_lu_b_kit_definitions(tmp_path, capsys):
    # n+ in nwell, n+ under nSD.block and p+ in nwell are not lu.b regions or ties
    code, fig, out = run(capsys, cases.lu_b_excluded(tmp_path / "a.gds"))
    assert code == 0, out
    assert fig["lu_b_max_distance_um"] == pytest.approx(10.0, abs=1e-6)


WIDE = [
    # layer, lines, rule, space found (None: passes)
    ("Metal1", [(20, 0, 20.5, 5), (20.7, 0, 20.86, 2)], "M1.e", 0.2),
    ("Metal1", [(20, 0, 20.5, 5), (20.7, 0, 20.86, 0.9)], None, None),       # run 0.9 um
    ("Metal1", [(20, 0, 20.3, 5), (20.5, 0, 20.66, 2)], None, None),         # line exactly 0.3 um
    ("Metal3", [(20, 0, 20.5, 5), (20.72, 0, 20.92, 2)], "M3.e", 0.22),
    ("Metal3", [(20, 0, 20.5, 5), (20.74, 0, 20.94, 2)], None, None),
    ("Metal2", [(20, 0, 31, 20), (31.4, 0, 31.7, 20)], "M2.f", 0.4),        # 0.6 um rule
    ("Metal2", [(20, 0, 31, 20), (31.4, 0, 42.4, 20)], "M2.f", 0.4),        # both wide: the kit's sep misses it
    ("Metal1", [(20, 0, 31, 20), (31.7, 0, 32.0, 20)], None, None),         # 0.7 um beside 11 um
    ("Metal1", [(20, 0, 31, 20), (31.5, 0, 31.8, 20)], "M1.f", 0.5),
    ("TopMetal2", [(20, 0, 26, 60), (30, 0, 32, 60)], "TM2.bR", 4.0),
    ("TopMetal2", [(20, 0, 26, 60), (30, 0, 36, 60)], "TM2.bR", 4.0),
    ("TopMetal2", [(20, 0, 26, 60), (31, 0, 37, 60)], None, None),
    ("TopMetal2", [(20, 0, 26, 40), (30, 0, 36, 40)], None, None),          # run 40 um
]


@pytest.mark.parametrize("layer, lines, rule, space", WIDE)
def test_wide_spacing(tmp_path, capsys, layer, lines, rule, space):
    code, fig, out = run(capsys, cases.wide(tmp_path / "a.gds", layer, lines))
    if rule is None:
        assert code == 0 and fig["wide_space_violations"] == 0, out
        return
    assert code == 1
    assert fig["wide_space_violations"] == 1, out
    assert re.search(rf"^{re.escape(rule)} violation: {layer} space {space:.3f} um", out, re.M), out


def test_topmetal2_in_ind_is_not_checked(tmp_path, capsys):
    shapes = cases.merge(cases.base(), {"TopMetal2": [(20, 0, 26, 60), (30, 0, 32, 60)], "IND": [(19, -1, 33, 61)]})
    code, fig, out = run(capsys, cases.write(tmp_path / "a.gds", shapes))
    assert code == 0 and fig["wide_space_violations"] == 0, out


def resistance(gds, spec, grid=0.05):
    layout, cell = lr.load(str(gds))
    metal = {n: lr.region(layout, cell, n) for n in lr.METALS}
    vias = {v[0]: lr.region(layout, cell, v[0]) for v in lr.VIAS}
    la, ba, lb, bb = spec
    entry = {"name": "x", "side": "p", "from": {"layer": la, "box": ba}, "to": {"layer": lb, "box": bb}}
    return lr.path_resistance(layout, metal, vias, entry, round(grid / layout.dbu))


def test_strip_squares(tmp_path):
    gds = cases.strips(tmp_path / "a.gds")
    ten = resistance(gds, cases.STRIP_10)
    assert ten == pytest.approx(10 * RSH_M1, rel=0.02)
    assert resistance(gds, cases.STRIP_20) == pytest.approx(2 * ten, rel=0.02)
    # a coarse grid: the strip's edges fall inside pixels
    assert resistance(gds, cases.STRIP_10, grid=0.25) == pytest.approx(ten, rel=0.02)


def test_diagonal_strip(tmp_path):
    # 45 degree edges: the end effects cancel between lengths 20 and 40 um, leaving 20 squares
    short = resistance(*cases.diagonal(tmp_path / "a.gds", 20))
    long = resistance(*cases.diagonal(tmp_path / "b.gds", 40))
    assert long - short == pytest.approx(20 * RSH_M1, rel=0.01)


def test_vias(tmp_path):
    gds = cases.vias(tmp_path / "a.gds")
    assert resistance(gds, cases.ONE_VIA) == pytest.approx(9.0, rel=0.01)
    assert resistance(gds, cases.TWO_VIAS) == pytest.approx(4.5, rel=0.01)
    assert resistance(gds, cases.TOP_VIA) == pytest.approx(1.1, rel=0.01)


@pytest.mark.parametrize("p, n, delta, code", [
    (cases.STRIP_20, cases.STRIP_10, 10 * RSH_M1, 1),     # p larger
    (cases.STRIP_10, cases.STRIP_20, -10 * RSH_M1, 1),    # n larger
    (cases.STRIP_10, cases.STRIP_M2, 10 * (RSH_M1 - 0.088), 0),
])
def test_path_pair(tmp_path, capsys, p, n, delta, code):
    gds = cases.strips(tmp_path / "a.gds")
    paths = cases.paths_file(tmp_path / "p.json", [("gm", "p", *p), ("gm", "n", *n)])
    got, fig, out = run(capsys, gds, "--paths", paths)
    assert got == code, out
    assert fig["path_gm_delta_ohm"] == pytest.approx(delta, abs=0.01)
    assert fig["path_gm_p_ohm"] - fig["path_gm_n_ohm"] == pytest.approx(fig["path_gm_delta_ohm"], abs=1e-3)
    assert fig["path_violations"] == (code == 1)


def test_paths_object_form(tmp_path, capsys):
    gds = cases.strips(tmp_path / "a.gds")
    entries = [{"name": "gm", "side": side, "from": {"layer": la, "box": list(ba)}, "to": {"layer": lb, "box": list(bb)}}
               for side, (la, ba, lb, bb) in (("p", cases.STRIP_20), ("n", cases.STRIP_10))]
    (tmp_path / "p.json").write_text(json.dumps({"cell": "core", "unit": "um", "paths": entries}))
    code, fig, out = run(capsys, gds, "--paths", tmp_path / "p.json")
    assert code == 1 and fig["path_gm_delta_ohm"] == pytest.approx(10 * RSH_M1, abs=0.01), out
    (tmp_path / "q.json").write_text(json.dumps({"cell": "other", "paths": entries}))
    assert run(capsys, gds, "--paths", tmp_path / "q.json")[0] == 2
    assert run(capsys, gds, "--paths", tmp_path / "p.json", "--cell", "other")[0] == 2


@pytest.mark.parametrize("spec", [cases.NO_METAL, cases.ISLANDS,
                                  ("Metal4", (0, 20, 0.5, 20.6), "Metal4", (5.5, 20, 6, 20.6))])
def test_path_cannot_run(tmp_path, capsys, spec):
    gds = cases.strips(tmp_path / "a.gds")
    paths = cases.paths_file(tmp_path / "p.json", [("gm", "p", *spec), ("gm", "n", *cases.STRIP_10)])
    code, fig, _ = run(capsys, gds, "--paths", paths)
    assert code == 2 and "path_gm_p_ohm" not in fig


GARBLED = [
    "[{\"name\": \"gm\", \"side\": \"p\"",                                             # cut short
    json.dumps([{"name": "gm", "side": "p", "from": {"layer": "Metal1", "box": [0, 20, 0.5, 20.6]},
                 "to": {"layer": "Metal1", "box": [5.5, 20, 6, 20.6]}}]),          # no n side
    json.dumps([{"name": "gm", "side": "q", "from": {"layer": "Metal1", "box": [0, 20, 0.5, 20.6]},
                 "to": {"layer": "Metal1", "box": [5.5, 20, 6, 20.6]}}]),
    json.dumps([{"name": "gm", "side": "p", "from": {"layer": "Metal9", "box": [0, 20, 0.5, 20.6]},
                 "to": {"layer": "Metal1", "box": [5.5, 20, 6, 20.6]}}]),
    json.dumps([{"name": "gm", "side": "p", "from": {"layer": "Metal1", "box": [0, 20, 0.5]},
                 "to": {"layer": "Metal1", "box": [5.5, 20, 6, 20.6]}}]),
    json.dumps([{"name": "gm", "side": "p", "from": {"layer": ["Metal1"], "box": [0, 20, 0.5, 20.6]},
                 "to": {"layer": "Metal1", "box": [5.5, 20, 6, 20.6]}}]),
    json.dumps([{"name": "gm", "side": "p", "from": {"layer": "Metal1", "box": [0, 20, "0.5", 20.6]},
                 "to": {"layer": "Metal1", "box": [5.5, 20, 6, 20.6]}}]),
    "{}",
    json.dumps({"unit": "nm", "paths": []}),
]


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_paths_fail(tmp_path, capsys, text):
    (tmp_path / "p.json").write_text(text)
    code, fig, _ = run(capsys, cases.passing(tmp_path / "a.gds"), "--paths", tmp_path / "p.json")
    assert code == 2 and not fig


def test_missing_inputs_fail(tmp_path, capsys):
    gds = cases.passing(tmp_path / "a.gds")
    assert run(capsys, tmp_path / "none.gds")[0] == 2
    assert run(capsys, gds, "--paths", tmp_path / "none.json")[0] == 2
    assert run(capsys, gds, "--cell", "nope")[0] == 2
    (tmp_path / "bad.gds").write_text("not a layout")
    assert run(capsys, tmp_path / "bad.gds")[0] == 2
    no_activ = {k: v for k, v in cases.base().items() if k != "Activ"}
    assert run(capsys, cases.write(tmp_path / "b.gds", no_activ))[0] == 2
    no_metal1 = {k: v for k, v in cases.base().items() if k != "Metal1"}
    assert run(capsys, cases.write(tmp_path / "c.gds", no_metal1))[0] == 2


def test_command_line(tmp_path):
    gds = cases.lu_b_far(tmp_path / "a.gds")
    done = subprocess.run([sys.executable, "-m", "kaumix.layout_rules", str(gds), "--cell", "core"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1, done.stderr
    assert "lu_b_max_distance_um = 25.5000" in done.stdout


def test_tables_match_the_kit():
    lyp = (TECH / "klayout/tech/sg13g2.lyp").read_text()
    found = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)</source>", lyp))
    for name, (layer, datatype) in lr.LAYERS.items():
        key = name if "." in name else f"{name}.drawing"
        assert found[key] == f"{layer}/{datatype}", name
    rules = json.loads((TECH / "klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    rules = rules.get("drc_rules", rules)
    assert rules["LU_b"] == lr.LU_B_UM
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule, layer, space, width, run_um in lr.WIDE_RULES:
        key = keys.get(rule, "Mn_" + rule[-1])
        assert (rules[key], rules[key + "_w"], rules[key + "_cr"]) == (space, width, run_um), rule
    itf = (TECH / "parasitics/itf/sg13g2_typ.itf").read_text()
    sheet = dict(re.findall(r"CONDUCTOR\s+(\w+)\s+\{[^}]*RPSQ=([\d.]+)", itf))
    for name, ohm in lr.SHEET_OHM.items():
        assert float(sheet[name]) == ohm, name
    via = {m[0]: (float(m[1]), float(m[2])) for m in re.findall(r"VIA\s+(\w+)\s+\{[^}]*AREA=([\d.]+)\s+RPV=([\d.]+)", itf)}
    for name, _, _, ohm, area in lr.VIAS:
        assert via[name] == (area, ohm), name
