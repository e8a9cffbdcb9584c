import math

import pytest

from kaumix import noise, post

K = noise.K


def log_text(rppd_scale=1.0):
    r = 2639.2
    onoise = math.sqrt(4 * K * 300.15 * r) * rppd_scale
    source = math.sqrt(4 * K * 300.15 * 50)
    return "\n".join([f"rppd_r = {r:e}", f"rppd_onoise = {onoise:e}", f"onoise_bal = {3 * source:e}",
                      f"onoise_sw = {3 * source:e}", "gain_bal = 1.0e-15", "gain_sw = 3.000000e+00", ""])


def test_noise_post_known_answer(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_text())
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["noise", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    value = float(out.split("nf_ssb_est_db = ")[1].split()[0])
    # Output noise = gain x source noise: only the (pi/2)^2 of the estimate remains.
    assert value == pytest.approx(10 * math.log10(math.pi ** 2 / 4), abs=1e-3)


def test_noise_post_fails_without_resistor_noise(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_text(rppd_scale=0.0))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def test_noise_post_fails_on_missing_value_or_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text(log_text().replace("onoise_sw", "onoise_xx"))
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1


def test_post_fails_without_run(tmp_path, capsys):
    assert post.main(["convert", "--dir", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    head = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {points}", "Variables:"] + [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)] + ["Values:"]
    rows = []
    for p in range(points):
        rows.append(f" {p}\t{vectors[names[0]][p]:.15e}")
        rows += [f"\t{vectors[name][p]:.15e}" for name in names[1:]]
    path.write_text("\n".join(head + rows) + "\n")


CELLS = """
.subckt quad c e vss
xq1 c b e vss npn13G2 Nx=2
.ends
.subckt ifbuf c e vss
xq2 c b e vss npn13G2 Nx=8
.ends
"""
RUN = "* vce\nxa n1 n2 0 quad\nxb n3 n4 0 ifbuf\n.control\ntran 1n 20n\n.endc\n"


def test_vce_post_reads_classes_and_worst_either_order(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(RUN)
    time = [k * 1e-9 for k in range(31)]
    for quad_high, buffer_high in ((1.2, 1.4), (1.4, 1.2)):
        vectors = {"time": time, "v(n1)": [2.0] * 31, "v(n2)": [2.0 - quad_high] * 30 + [0.5],
                   "v(n3)": [2.5] * 31, "v(n4)": [2.5 - buffer_high] * 31,
                   "v(xa.b)": [0.0] * 31, "v(xb.b)": [0.0] * 31}
        write_raw(tmp_path / "vce.raw", vectors)
        assert post.main(["vce", "--dir", str(tmp_path)]) == 0
        out = capsys.readouterr().out
        values = dict(line.split(" = ") for line in out.strip().split("\n"))
        # Only the last two IF periods (10 to 30 ns) count, and the largest of both classes is taken.
        assert float(values["vce_max_quad"]) == pytest.approx(1.5)
        assert float(values["vce_min_quad"]) == pytest.approx(quad_high)
        assert float(values["vce_max_buffer"]) == pytest.approx(buffer_high)
        assert float(values["vce_max_v"]) == pytest.approx(max(1.5, buffer_high))
