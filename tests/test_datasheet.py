import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from kaumix import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
EXTRACTED = "* The cells of bench x\n* core, extracted by Magic\n.subckt core a b\n.ends core\n"
SCHEMATIC = "* The cells of bench x\n.subckt quad a b\n.ends quad\n"


def copy_case(tmp_path, name):
    target = tmp_path / name
    (shutil.copytree if (CASES / name).is_dir() else shutil.copy)(CASES / name, target)
    return target


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def write_raw(path, time, vectors):
    """An ASCII ngspice raw file of one transient plot."""
    names = ["time", *vectors]
    columns = [time, *vectors.values()]
    head = ["Title: test case", "Date: Thu Dec 24 09:37:55  2026", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:",
            *(f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)), "Values:"]
    rows = []
    for p in range(len(time)):
        rows.append(f" {p}\t{columns[0][p]:.15e}")
        rows += [f"\t{column[p]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(head + rows) + "\n")


def amplitude(dbm, ohms=400.0):
    return np.sqrt(2 * ohms * 1e-3 * 10 ** (dbm / 10))


# --- compression (p1db command.log) -------------------------------------------------------------

def test_compression_known_point():
    # gains 6 dB to -12 dBm, then 5.4 at -10 and 4.8 at -8: the 1 dB point is 2/3 of the way.
    sweep, code = datasheet.compression(CASES / "p1db" / "tt", "tt")
    assert code == 11
    assert sweep.gain == pytest.approx(6.0, abs=1e-9)
    assert sweep.ip1db == pytest.approx(-10 + 4 / 3, abs=1e-6)
    assert sweep.op1db == pytest.approx(-5 + 4 / 3, abs=1e-6)
    assert list(sweep.pin[:2]) == [-24, -22]
    assert sweep.pout[8] == pytest.approx(-3.2)
    assert sweep.gains[8] == pytest.approx(4.8)


@pytest.mark.parametrize("old,new", [
    ("op1db_dbm = -3.66667", "op1db_dbm = -1.0"),          # printed figure disagrees with the steps
    ("step5_pout_dbm = -8\n", ""),                          # a step's output missing
    ("step3_pout_dbm = -12", "step3_pout_dbm = nan"),       # not a number
    ("code = 11", "Error: trimmed: ngspice failed"),         # the run failed
])
def test_compression_garbled_fails(tmp_path, old, new):
    folder = copy_case(tmp_path, "p1db") / "tt"
    replace_line(folder / "command.log", old, new)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.compression(folder)


def test_compression_missing_or_schematic_fails(tmp_path):
    folder = copy_case(tmp_path, "p1db") / "tt"
    (folder / "cells.spice").write_text(SCHEMATIC)
    with pytest.raises(datasheet.DatasheetError, match="schematic"):
        datasheet.compression(folder)
    (folder / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.compression(folder)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.compression(tmp_path / "nothing")


# --- compare (compare.raw through kaumix.post's sweep) ------------------------------------------

COMPARE_CMD = "cd /x && bash -e -o pipefail -c 'python3 -m kaumix.post compare --start-dbm -24 --step-db 2 --steps 4 --step-ns 20'\n"


def compare_run(folder, printed_act=-13.6667, printed_res=-15.6667):
    folder.mkdir(parents=True, exist_ok=True)
    pins = np.array([-24, -22, -20, -18.0])
    gains = {"act": [6, 6, 5.4, 4.8], "res": [6, 6, 4.5, 4.0]}
    points = 8001
    time = np.arange(points) * 10e-12
    step = np.minimum(np.arange(points) // 2000, 3)
    vectors = {}
    for side in ("act", "res"):
        amp = amplitude(pins[step] + np.array(gains[side])[step])
        wave = amp * np.sin(2 * np.pi * 100e6 * time + 0.3)
        vectors[f"v(ifp_{side})"] = wave / 2
        vectors[f"v(ifn_{side})"] = -wave / 2
    write_raw(folder / "compare.raw", time, vectors)
    (folder / "post.log").write_text(f"op1db_act_dbm = {printed_act}\nop1db_res_dbm = {printed_res}\n")
    (folder / "post.log.cmd").write_text(COMPARE_CMD)
    (folder / "cells.spice").write_text(SCHEMATIC)
    return folder


def test_compare_known_points(tmp_path):
    sides = datasheet.compare_sweeps(compare_run(tmp_path / "run"))
    # active: 5.4 and 4.8 dB at -20 and -18 dBm; resistive: 6 and 4.5 dB at -22 and -20 dBm
    assert sides["act"].op1db == pytest.approx(-13.6667, abs=0.005)
    assert sides["res"].op1db == pytest.approx(-15.6667, abs=0.005)
    assert sides["act"].pout[3] == pytest.approx(-13.2, abs=0.005)
    assert sides["res"].pout[2] == pytest.approx(-15.5, abs=0.005)
    assert list(sides["act"].pin) == [-24, -22, -20, -18]


def test_compare_fails_on_disagreement_or_missing(tmp_path):
    # the printed points swapped between the sides: the raw file says otherwise
    with pytest.raises(datasheet.DatasheetError, match="op1db_act_dbm"):
        datasheet.compare_sweeps(compare_run(tmp_path / "a", printed_act=-15.6667, printed_res=-13.6667))
    folder = compare_run(tmp_path / "b")
    (folder / "post.log.cmd").write_text(COMPARE_CMD.replace(" --steps 4", ""))
    with pytest.raises(datasheet.DatasheetError, match="steps"):
        datasheet.compare_sweeps(folder)
    folder = compare_run(tmp_path / "c")
    (folder / "compare.raw").write_text("Title: cut\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.compare_sweeps(folder)
    folder = compare_run(tmp_path / "d")
    (folder / "cells.spice").write_text(EXTRACTED)
    with pytest.raises(datasheet.DatasheetError, match="extracted"):
        datasheet.compare_sweeps(folder)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.compare_sweeps(tmp_path / "none")


def test_deck_code_last_param_wins(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param code=8 plo=0\n.param b0={code-2*floor(code/2)}\n.PARAM code=11\nr1 a b 1k\n")
    assert datasheet.deck_code(deck) == 11
    deck.write_text(".param plo=0\n* code=8 in a comment\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.deck_code(deck)


def test_run_options_direct_and_wrapped(tmp_path):
    path = tmp_path / "x.cmd"
    path.write_text("cd /w && bash -e -o pipefail -c 'python3 -m kaumix.trimmed convert --prf -30'\n")
    assert datasheet.run_options(path, "convert") == ["--prf", "-30"]
    path.write_text("python3 -m kaumix.post compare --steps 4\n")
    assert datasheet.run_options(path, "compare") == ["--steps", "4"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_options(path, "convert")


# --- IF spectrum (convert.raw) ------------------------------------------------------------------

def convert_run(folder, prf="-30", pif=-24.0):
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(6001) * 5e-12
    wave = amplitude(-24) * np.sin(2 * np.pi * 100e6 * time + 0.2) + amplitude(-60) * np.sin(2 * np.pi * 1.9e9 * time + 0.7)
    write_raw(folder / "convert.raw", time, {"v(ifp)": 1.2 + wave / 2, "v(ifn)": 1.2 - wave / 2})
    (folder / "command.log").write_text(f"code = 8\npif_dbm = {pif}\n")
    (folder / "command.log.cmd").write_text(f"cd /w && bash -e -o pipefail -c 'python3 -m kaumix.trimmed convert --prf {prf}'\n")
    (folder / "cells.spice").write_text(EXTRACTED)
    return folder


def test_if_spectrum_known_tones(tmp_path):
    freqs, powers = datasheet.if_spectrum(convert_run(tmp_path / "run"))
    assert len(freqs) == 30 and freqs[0] == pytest.approx(100e6) and freqs[-1] == pytest.approx(3e9)
    assert powers[0] == pytest.approx(-24.0, abs=0.02)
    assert powers[18] == pytest.approx(-60.0, abs=0.05)       # 1.9 GHz
    assert powers[9] < -120 and powers[17] < -120              # 1 GHz and 1.8 GHz are absent


def test_if_spectrum_fails_on_wrong_run(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="prf"):
        datasheet.if_spectrum(convert_run(tmp_path / "a", prf="-25"))
    with pytest.raises(datasheet.DatasheetError, match="pif_dbm"):
        datasheet.if_spectrum(convert_run(tmp_path / "b", pif=-27.0))
    folder = convert_run(tmp_path / "c")
    (folder / "convert.raw").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.if_spectrum(folder)


# --- trim against temperature -------------------------------------------------------------------

def trim_runs(folder, corner="tt", temps=(85, -40, 27, -10, 55), codes=None, held=None, cells=SCHEMATIC):
    for k, temp in enumerate(temps):
        run = folder / "spec" / "trim" / f"{corner}_temp_{temp:.1f}"
        run.mkdir(parents=True)
        code = (codes or {}).get(temp, 8)
        (run / "command.log").write_text(
            f"search_temp_c = 27\ncode = {code}\nsense_at_code_v = 0.5\nheld_temp_c = {(held or {}).get(temp, temp)}\n"
            f"icore_ma = {4.0 + 0.001 * temp:.6g}\nicore_error_pct = 0\nicore_untrimmed_error_pct = 0\n")
        (run / "cells.spice").write_text(cells)
    stray = folder / "spec" / "trim" / f"{corner}_temp_27.0_sample_1"
    stray.mkdir()
    (stray / "command.log").write_text("held_temp_c = 27\nicore_ma = 99\n")
    return folder


def test_trim_temperature_sorted_and_read(tmp_path):
    curve = datasheet.trim_temperature(trim_runs(tmp_path / "trim_tt"), "tt")
    assert list(curve.temps) == [-40, -10, 27, 55, 85]
    assert curve.icore_ma == pytest.approx([3.96, 3.99, 4.027, 4.055, 4.085])
    assert curve.code == 8
    # asked for in another order, still given by rising temperature
    curve = datasheet.trim_temperature(tmp_path / "trim_tt", "tt", temps=(85, 27, -40, 55, -10))
    assert list(curve.temps) == [-40, -10, 27, 55, 85] and curve.icore_ma[0] == pytest.approx(3.96)


def test_trim_temperature_signoff_run_names(tmp_path):
    folder = tmp_path / "run"
    for temp in datasheet.TRIM_TEMPS:
        run = folder / "spec" / "trim" / f"fast_hot_temp_{temp:g}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"search_temp_c = 27\ncode = 6\nheld_temp_c = {temp:g}\nicore_ma = 3.9\n")
        (run / "cells.spice").write_text(SCHEMATIC)
    assert datasheet.trim_temperature(folder, "fast_hot").code == 6


@pytest.mark.parametrize("kwargs,match", [
    ({"temps": (-40, -10, 27, 85)}, "55"),
    ({"held": {55: 27}}, "held"),
    ({"codes": {85: 9}}, "codes"),
    ({"cells": EXTRACTED}, "extracted"),
])
def test_trim_temperature_fails(tmp_path, kwargs, match):
    with pytest.raises(datasheet.DatasheetError, match=match):
        datasheet.trim_temperature(trim_runs(tmp_path / "t", **kwargs), "tt")


def test_trim_temperature_missing_folder(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.trim_temperature(tmp_path / "trim_tt", "tt")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_temperature(trim_runs(tmp_path / "trim_tt"), "slow_cold")


# --- the model's record against code and temperature --------------------------------------------

def test_model_code_temp_known_values():
    model = datasheet.model_code_temp(CASES / "model_code_temp.csv")
    assert sorted(model) == [-40, 27, 85]
    assert model[27]["icore_ma"][8] == pytest.approx(4.0)
    assert model[27]["icore_ma"][0] == pytest.approx(3.36)
    assert model[85]["icore_ma"][15] == pytest.approx(4.0 * 57 / 50 * 1.058)
    assert model[-40]["op1db_dbm"][15] == pytest.approx(-2 + 1.5 + 0.67)
    assert list(model[-40]["code"]) == list(range(16))


@pytest.mark.parametrize("old,new", [
    ("temp_c,code,icore_ma,gain_db,op1db_dbm", "temp_c,code,icore_ma,op1db_dbm,gain_db"),
    ("27,8,4.000000,5.9200,-1.2000", "27,8,4.000000,5.9200"),
    ("27,8,4.000000,5.9200,-1.2000", "27,8,4.000000,5.9200,nan"),
    ("27,8,4.000000,5.9200,-1.2000", "27,8.5,4.000000,5.9200,-1.2000"),
    ("27,8,4.000000,5.9200,-1.2000", "27,16,4.000000,5.9200,-1.2000"),
    ("27,8,4.000000,5.9200,-1.2000", "27,9,4.000000,5.9200,-1.2000"),
    ("27,8,4.000000,5.9200,-1.2000\n", ""),
    ("85,", "80,"),
])
def test_model_code_temp_garbled_fails(tmp_path, old, new):
    path = copy_case(tmp_path, "model_code_temp.csv")
    replace_line(path, old, new)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_code_temp(path)


def test_model_code_temp_missing_fails(tmp_path, capsys):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.model_code_temp(tmp_path / "model_code_temp.csv")
    code = datasheet.main(["--plot", "trim_code", "--model-csv", str(tmp_path / "none.csv"), "--out", str(tmp_path)])
    assert code == 1
    assert "record target" in capsys.readouterr().err
    assert not (tmp_path / "ds_trim_code.png").exists()


# --- the electrical-characteristics table -------------------------------------------------------

def table_cells():
    values = datasheet.read_values_csv(CASES / "values.csv")
    text = datasheet.table(values, datasheet.spec_rows(CASES / "config.toml"))
    rows = {}
    for line in text.splitlines()[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        rows[cells[1]] = cells
    return text, rows


def test_table_min_typ_max_both_orders():
    text, rows = table_cells()
    assert [line.split("|")[2].strip() for line in text.splitlines()[2:]] == ["gain", "current", "agreement", "vmax", "match"]
    # gain: tt in the middle, the max second, the min last
    assert rows["gain"][2:6] == ["4", "5", "6", "dB"]
    # vmax: tt is the max and comes first
    assert rows["vmax"][2:6] == ["1.2", "1.4", "1.4", "V"]
    # current: typical spans tt's three temperatures; extremes at slow_cold and fast_hot
    assert rows["current"][2:5] == ["-2", "-0.5 to 1", "3"]
    assert rows["match"][2:5] == ["-0.03", "-0.03 to 0.02", "0.02"]


def test_table_kinds_limits_conditions():
    _, rows = table_cells()
    assert [rows[r][7:9] for r in ("gain", "current", "agreement", "vmax", "match")] == [
        ["convert", "E"], ["trim", "S"], ["model", "M"], ["vce", "E"], ["compare", "S"]]
    assert rows["gain"][9] == ">= 3" and rows["vmax"][9] == "<= 1.5"
    assert rows["current"][9] == "-5 to 5" and rows["match"][9] == "-0.5 to 0.5 (stretch)"
    assert rows["agreement"][2] == "not measured"
    assert rows["current"][6] == "temp=-40/27/85"
    assert rows["vmax"][6] == "temp=85; vdd=3.6"
    assert rows["match"][6] == "tt only; 2 mismatch samples"
    assert rows["gain"][6] == "-"


@pytest.mark.parametrize("old,new", [
    ("row,where,value,unit,netlist", "row,where,value,unit"),
    ("gain,slow_cold,6,dB", "gain,slow_cold,six,dB"),
    ("gain,slow_cold,6,dB,schematic", "gain,slow_cold,6,dB"),
    ("gain,slow_cold,6,dB", "gain,slow_hot,6,dB"),
    ("gain,slow_cold,6,dB", "gain,slow_cold,6,mW"),
    ("gain,slow_cold,6,dB", "unknown_row,slow_cold,6,dB"),
])
def test_table_garbled_values_fail(tmp_path, old, new):
    path = copy_case(tmp_path, "values.csv")
    replace_line(path, old, new)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(datasheet.read_values_csv(path), datasheet.spec_rows(CASES / "config.toml"))


def test_table_missing_or_empty_values_fail(tmp_path, capsys):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values_csv(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        datasheet.read_values_csv(tmp_path / "values.csv")
    assert datasheet.main(["--table", "--runs", str(tmp_path / "none"), "--config", str(CASES / "config.toml")]) == 1
    assert "Error" in capsys.readouterr().err


def test_unknown_bench_fails(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "newbench.gain_db"\nmin = 3\nunit = "dB"\n')
    with pytest.raises(datasheet.DatasheetError, match="newbench"):
        datasheet.table([("gain", "tt", 5.0, "dB")], datasheet.spec_rows(config))


def test_numbers_keep_three_figures_and_whole_thousands():
    assert [datasheet._number(v) for v in (1000.0, -1234.4, 999.4, 0.012345, -0.0, 2.5e6)] == \
        ["1000", "-1234", "999", "0.0123", "0", "2.5e+06"]


def test_every_bench_of_the_project_has_a_netlist_kind():
    text = datasheet.table([], datasheet.spec_rows(datasheet.ROOT / "signoff" / "kaumix.toml"))
    for row in ("standby_current", "wake_time", "wake_iref_late", "startup"):
        assert f"| {row} |" in text and "not measured" in text


def table_runs(root, convert_cells=EXTRACTED):
    for bench, cells in (("convert", convert_cells), ("trim", SCHEMATIC), ("vce", EXTRACTED), ("compare", SCHEMATIC)):
        folder = root / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
    shutil.copy(CASES / "values.csv", root / "spec" / "values.csv")
    return root


def test_table_main_prints_and_checks_netlists(tmp_path, capsys):
    runs = table_runs(tmp_path / "ok")
    assert datasheet.main(["--table", "--runs", str(runs), "--config", str(CASES / "config.toml")]) == 0
    out = capsys.readouterr().out
    assert out.startswith("| parameter |") and "| convert | E |" in out
    # a bench that the table calls extracted ran on schematics: fail
    runs = table_runs(tmp_path / "bad", convert_cells=SCHEMATIC)
    assert datasheet.main(["--table", "--runs", str(runs), "--config", str(CASES / "config.toml")]) == 1
    shutil.rmtree(tmp_path / "ok" / "spec" / "vce")
    assert datasheet.main(["--table", "--runs", str(tmp_path / "ok"), "--config", str(CASES / "config.toml")]) == 1


# --- plots --------------------------------------------------------------------------------------

def test_plot_writes_small_png(tmp_path):
    sweep, code = datasheet.compression(CASES / "p1db" / "tt", "tt")
    path = datasheet.plot_compression([(sweep, code)], tmp_path / "c.png", "run: test case")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < datasheet.PNG_MAX_BYTES
    assert struct.unpack(">II", data[16:24]) == (640, 400)


def test_main_names_plots_it_could_not_make(tmp_path, capsys):
    code = datasheet.main(["--runs", str(tmp_path / "none"), "--extra", str(tmp_path / "none"),
                           "--model-csv", str(tmp_path / "none.csv"), "--out", str(tmp_path / "out")])
    assert code == 1
    err = capsys.readouterr().err
    assert "not made: compression, compare, trim_code, trim_temp, if_spectrum" in err
    assert not (tmp_path / "out").exists() or not list((tmp_path / "out").iterdir())


# --- the foot line: the run relative to the project, inside the figure ---------------------------

def test_foot_names_run_relative_to_project(tmp_path):
    folder = datasheet.ROOT / "build" / "signoff" / "kaumix" / "spec" / "p1db" / "tt"
    assert datasheet._foot([folder]) == "run: build/signoff/kaumix/spec/p1db/tt"
    folders = [folder.parent / c for c in datasheet.CORNERS]
    assert datasheet._foot(folders) == "run: build/signoff/kaumix/spec/p1db/{tt,slow_cold,fast_hot}"
    assert datasheet.project_path(datasheet.ROOT / "build" / ".." / "doc" / "records") == "doc/records"
    # a project elsewhere, with the date of the run's raw file
    run = tmp_path / "build" / "signoff" / "kaumix" / "spec" / "convert" / "tt"
    run.mkdir(parents=True)
    write_raw(run / "convert.raw", np.arange(3) * 1e-9, {"v(ifp)": np.zeros(3)})
    foot = datasheet._foot([run], "convert.raw", root=tmp_path)
    assert foot == "run: build/signoff/kaumix/spec/convert/tt (ngspice Dec 24 09:37:55 2026)"
    assert str(tmp_path) not in foot


def test_foot_refuses_path_outside_project(tmp_path):
    assert not tmp_path.is_relative_to(datasheet.ROOT)
    with pytest.raises(datasheet.DatasheetError, match="outside the project"):
        datasheet._foot([tmp_path / "spec" / "p1db" / "tt"])
    with pytest.raises(datasheet.DatasheetError, match="outside the project"):
        datasheet.project_path(datasheet.ROOT / ".." / "elsewhere" / "build")


def test_record_foot_relative_and_outside_refused(tmp_path, monkeypatch, capsys):
    feet = []
    monkeypatch.setattr(datasheet, "plot_trim_code", lambda model, path, foot: feet.append(foot) or path)
    monkeypatch.chdir(datasheet.ROOT)
    record = (CASES / "model_code_temp.csv").relative_to(datasheet.ROOT)
    assert datasheet.main(["--plot", "trim_code", "--model-csv", str(record), "--out", str(tmp_path)]) == 0
    assert feet[0].startswith("record: tests/cases/datasheet/model_code_temp.csv")
    # the same record outside the project: refused, no plot
    outside = copy_case(tmp_path, "model_code_temp.csv")
    assert datasheet.main(["--plot", "trim_code", "--model-csv", str(outside), "--out", str(tmp_path)]) == 1
    assert "outside the project" in capsys.readouterr().err and len(feet) == 1


class KeepOpen:
    """pyplot's stand-in for _save: leaves the figure open to be measured."""
    @staticmethod
    def close(fig):
        pass


def test_long_foot_wraps_inside_saved_figure(tmp_path):
    from matplotlib import image
    plt = datasheet._pyplot()
    fig, (left, right) = datasheet._figure(plt, 2)
    left.plot([0, 1], [0, 1])
    right.plot([0, 1], [1, 0])
    left.set_xlabel("available input power, dBm")
    foot = ("run: build/signoff/kaumix/spec/p1db/{tt,slow_cold,fast_hot} (ngspice "
            + "; ".join(f"Dec 24 16:20:{s:02d} 2026" for s in range(12)) + ") "
            + "build/" + "/".join(["a_rather_long_folder_name"] * 8))
    path = datasheet._save(fig, KeepOpen, tmp_path / "foot.png", "title", foot)
    try:
        renderer = fig.canvas.get_renderer()
        text = next(t for t in fig.texts if t.get_text().startswith("run:"))
        box, page = text.get_window_extent(renderer), fig.bbox
        lines = text.get_text().split("\n")
        assert len(lines) >= 3
        assert "".join(foot.split()) == "".join("".join(lines).split())      # wrapped, nothing lost
        assert page.x0 <= box.x0 and box.x1 <= page.x1 - datasheet.FOOT_MARGIN_PX + 0.5
        assert page.y0 <= box.y0 and box.y1 < page.y1
        for axis in fig.axes:                                                 # room left for it
            assert axis.get_tightbbox(renderer).y0 >= box.y1
    finally:
        plt.close(fig)
    # the saved picture is the figure, and the foot's ink lies inside its box, none at the right edge
    pixels = image.imread(path)[:, :, :3]
    assert pixels.shape[:2] == (round(page.height), round(page.width))
    ink = np.argwhere(pixels.min(axis=2) < 0.9)
    rows = pixels.shape[0] - ink[:, 0]                                        # up from the bottom
    below = ink[rows <= box.y1]
    assert len(below) and below[:, 1].max() <= box.x1 + 1
    assert pixels[:, -datasheet.FOOT_MARGIN_PX // 2:].min() > 0.99


@pytest.mark.filterwarnings("ignore:Tight layout not applied")
def test_foot_that_cannot_fit_fails(tmp_path):
    plt = datasheet._pyplot()
    fig, axis = datasheet._figure(plt)
    axis.plot([0, 1], [0, 1])
    with pytest.raises(datasheet.DatasheetError, match="foot line"):
        datasheet._save(fig, plt, tmp_path / "x.png", "title", "run: " + "build/spec " * 1000)
