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
