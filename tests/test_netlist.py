import pytest

from kaumix import netlist

TEXT = """
.subckt inner a b vss
xq1 a b e vss npn13G2 Nx=2
xr1 e vss vss rppd w=1u l=1u m=1 b=0
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt outer p q vss
xi p
+ q vss inner
.ends
xdut n1 n2 0 outer
"""


def test_flat_names_follow_ngspice():
    found = netlist.devices([TEXT])
    hbt = next(d for d in found if d.kind == "hbt")
    assert hbt.path == "xdut.xi.xq1"
    assert hbt.cell == "inner"
    assert hbt.nodes == {"c": "n1", "b": "n2", "e": "xdut.xi.e", "s": "0"}
    mos = next(d for d in found if d.kind == "lv_mos")
    assert mos.nodes["s"] == "0" and mos.nodes["d"] == "n1"
    assert netlist.vector("xdut.xi.e") == "v(xdut.xi.e)" and netlist.vector("0") == ""


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.devices(["xdut a b 0 nowhere"])


def test_port_count_mismatch_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.devices([TEXT.replace("xdut n1 n2 0 outer", "xdut n1 0 outer")])


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.devices([".subckt a x\nxq x x x x npn13G2\n"])


EXTRACTED = """
.subckt core qp cp bp vss
Xquad_XQ1 qp lobp cp vss npn13g2 nx=2
Xgm_XQ1 cp bp xgm_ep vss npn13g2 nx=1
Xlin_XQ1 vcq ap xlin_eqp vss npn13g2 nx=5
X44 vss vss vss vss npn13g2 nx=2
X7 xlin_eqp vsnk vss vss sg13_hv_nmos w=5u l=2u ng=1
X9 qp bp cp vss npn13g2 nx=1
X46 cn bn xgm_en vss npn13g2 nx=1
X51 sc xlin_eqp xlin_sep vss npn13g2 nx=2
X60 xquad_a xgm_b c vss npn13g2 nx=1
.ends
xcore a b c 0 core
"""


def test_extracted_core_devices_take_their_leaf_from_the_prefix():
    found = {d.path: d for d in netlist.devices([EXTRACTED])}
    assert found["xcore.xquad_xq1"].cell == "quad"
    assert found["xcore.xgm_xq1"].cell == "gm_stage"
    assert found["xcore.xlin_xq1"].cell == "linearizer"
    assert found["xcore.xgm_xq1"].nodes["e"] == "xcore.xgm_ep"
    # a renumbered device keeps the extracted cell; a dummy on one net is left out
    assert found["xcore.x9"].cell == "core"
    # renumbered devices take the one leaf their nets name; two leaves leave it unknown
    assert found["xcore.x46"].cell == "gm_stage"
    assert found["xcore.x51"].cell == "linearizer"
    assert found["xcore.x60"].cell == "core"
    assert "xcore.x44" not in found
    assert found["xcore.x7"].kind == "hv_mos"


def test_leaf_of_needs_a_known_prefix_and_cell():
    assert netlist.leaf_of("core", "xquad_xq3") == "quad"
    assert netlist.leaf_of("core", "xfoo_xq3") == "core"
    assert netlist.leaf_of("gm_stage", "xgm_xq1") == "gm_stage"
    assert netlist.leaf_of("quad", "xq1") == "quad"
