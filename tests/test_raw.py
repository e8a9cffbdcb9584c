import struct

import numpy as np
import pytest

from kaumix import raw


def ascii_raw(points=3):
    lines = ["Title: t", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2", f"No. Points: {points}",
             "Variables:", "\t0\ttime\ttime", "\t1\tv(a)\tvoltage", "Values:"]
    for k in range(points):
        lines += [f" {k}\t{k * 1e-9:.15e}", f"\t{2.0 * k:.15e}", ""]
    return "\n".join(lines) + "\n"


def test_ascii_known_values(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(ascii_raw())
    data = raw.read(path)
    assert np.allclose(data["time"], [0, 1e-9, 2e-9])
    assert np.allclose(data["v(a)"], [0, 2, 4])


def test_binary_known_values(tmp_path):
    head = "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tV(B)\tvoltage\nBinary:\n"
    body = struct.pack("<4d", 0.0, -1.5, 1e-9, 3.0)
    path = tmp_path / "b.raw"
    path.write_bytes(head.encode() + body)
    data = raw.read(path)
    assert np.allclose(data["v(b)"], [-1.5, 3.0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


def test_cut_binary_fails(tmp_path):
    head = "Flags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(b)\tvoltage\nBinary:\n"
    path = tmp_path / "c.raw"
    path.write_bytes(head.encode() + struct.pack("<3d", 0, 1, 2))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_ascii_fails(tmp_path):
    path = tmp_path / "d.raw"
    path.write_text(ascii_raw().replace("2.000000000000000e+00", "two"))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "e.raw"
    path.write_text("Error: no such vector\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def complex_head(points=1, count=2):
    return (f"Title: t\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: {count}\nNo. Points: {points}\n"
            "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(b)\tvoltage\n")


def test_complex_binary_known_values(tmp_path):
    path = tmp_path / "f.raw"
    path.write_bytes((complex_head(2) + "Binary:\n").encode() + struct.pack("<8d", 1e8, 0, 0.5, -0.25, 2e8, 0, -1.0, 2.0))
    data = raw.read_complex(path)
    assert np.allclose(data["frequency"], [1e8, 2e8])
    assert np.allclose(data["v(b)"], [0.5 - 0.25j, -1.0 + 2.0j])


def test_complex_ascii_known_values(tmp_path):
    path = tmp_path / "g.raw"
    path.write_text(complex_head() + "Values:\n 0\t1.0e+08,0.0e+00\n\t7.0e-01,-4.5e-01\n\n")
    assert raw.read_complex(path)["v(b)"][0] == pytest.approx(0.7 - 0.45j)


def test_complex_cut_or_real_fails(tmp_path):
    path = tmp_path / "h.raw"
    path.write_bytes((complex_head() + "Binary:\n").encode() + struct.pack("<3d", 1e8, 0, 0.5))
    with pytest.raises(raw.RawError):
        raw.read_complex(path)
    path.write_text(complex_head() + "Values:\n 0\t1.0e+08,0.0e+00\n\t7.0e-01\n\n")
    with pytest.raises(raw.RawError):
        raw.read_complex(path)
    path.write_text(ascii_raw())
    with pytest.raises(raw.RawError):
        raw.read_complex(path)
    path.write_bytes((complex_head() + "Binary:\n").encode() + struct.pack("<4d", 1e8, 0, 0.5, 0))
    with pytest.raises(raw.RawError):
        raw.read(path)
