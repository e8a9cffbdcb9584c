import pytest

from kaumix import trim


def plant(slope=0.02, spread=1.0):
    """Sense voltage of a part whose untrimmed current is spread x 4 mA at code 8."""
    return lambda code: 0.5 * spread * (1 + slope * (code - 8))


@pytest.mark.parametrize("spread, expected", [(1.0, 8), (1.06, 5), (0.94, 11), (1.10, 3), (0.90, 14)])
def test_search_finds_nearest_code(spread, expected):
    code, readings = trim.search(plant(spread=spread))
    assert code == expected
    assert abs(readings[code] - 0.5) <= 0.5 * spread * 0.01 + 1e-12


def test_search_ends_of_range():
    assert trim.search(plant(spread=1.3))[0] == 0
    assert trim.search(plant(spread=0.7))[0] == 15


def test_falling_sense_voltage_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: 0.5 * (1 - 0.02 * (code - 8)))


def test_bits_of_code():
    assert trim.bits_of(8, 1.2) == [1.2, 0, 0, 0]
    assert trim.bits_of(1, 1.2) == [0, 0, 0, 1.2]
    with pytest.raises(ValueError):
        trim.bits_of(16, 1.2)


NGSPICE_OUTPUT = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
v(sense) = 5.012345e-01
@q.xdut.xcore.xquad.xq1.qnpn13g2[ic] = 1.000000e-03
"""


def test_read_values_known_and_missing():
    values = trim.read_values(NGSPICE_OUTPUT, ["v(sense)", "@q.xdut.xcore.xquad.xq1.qnpn13g2[ic]"])
    assert values["v(sense)"] == pytest.approx(0.5012345)
    assert trim.analysis_temperatures(NGSPICE_OUTPUT) == [27.0]
    with pytest.raises(trim.TrimError):
        trim.read_values(NGSPICE_OUTPUT, ["v(missing)"])


def test_read_values_garbled_fails():
    with pytest.raises(trim.TrimError):
        trim.read_values("v(sense) = 5.0e-01abc\n", ["v(sense)"])
