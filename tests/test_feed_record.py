import importlib.util
import math
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("feed_record", ROOT / "tools/feed_record.py")
fr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fr)

# lone resistors at 1 mA in ngspice, tt, 27 C: (kind, w, l, ohm)
KIT_VALUES = [("rhigh", 2e-6, 0.69e-6, 568.95), ("rhigh", 2e-6, 2e-6, 1497.26), ("rhigh", 1e-6, 0.69e-6, 1181.16),
              ("rppd", 2e-6, 4e-6, 551.91), ("rppd", 2e-6, 8e-6, 1068.82), ("rppd", 4e-6, 2e-6, 147.11)]

RESBIAS = """** sch_path: resbias.sch
.subckt resbias VA VSNK VCQ BP BN VSS
XR1 VA AR VSS rhigh w=1e-6 l=0.69e-6 m=1 b=0
XQ1 VCQ AR VR VSS npn13G2 Nx=1
XM1 VR VSNK SD VSS sg13_hv_nmos w=10u l=2u ng=2 m=1
XC1 VR VSS cap_cmim w=115e-6 l=115e-6 m=1
XR3 VR BP VSS rhigh w=2e-6 l=0.69e-6 m=1 b=0
XR5 BP SP VSS rppd w=2e-6 l=3.43e-6 m=1 b=0
XR4 VR BN VSS rhigh w=2e-6 l=0.69e-6 m=1 b=0
XR6 BN SN VSS rppd w=2e-6 l=3.43e-6 m=1 b=0
XR7 SD VSS VSS rppd w=4e-6 l=2.0e-6 m=1 b=0
.ends
"""


def line(text, name):
    return next(l for l in text.split("\n") if l.split() and l.split()[0] == name)


def size(text, name):
    words = dict(w.split("=", 1) for w in line(text, name).split() if "=" in w)
    return float(words["w"]), float(words["l"])


@pytest.mark.parametrize("kind, w, l, value", KIT_VALUES)
def test_length_of_a_known_value(kind, w, l, value):
    assert fr.ohms(kind, w, l) == pytest.approx(value, rel=2e-3)
    assert fr.resistor_length(kind, w, value) == pytest.approx(l, rel=5e-3)


def test_too_short_a_resistor_fails_and_the_feed_widens():
    with pytest.raises(ValueError):
        fr.resistor_length("rhigh", 2e-6, 300)
    w, l = fr.feed_geometry(300)
    assert (w, fr.ohms("rhigh", w, l)) == (pytest.approx(4e-6), pytest.approx(300))
    assert l >= fr.MIN_L
    assert fr.feed_geometry(1200)[0] == pytest.approx(2e-6)


def test_shunt_for_a_feed():
    assert fr.parallel(1200, fr.shunt_for(1200, 260)) == pytest.approx(260)
    assert fr.shunt_for(600, 260) < fr.shunt_for(300, 260)
    for feed in (0, 200, 260):
        with pytest.raises(ValueError):
            fr.shunt_for(feed, 260)


def test_built_values():
    feed, shunt, degen = fr.built_values(RESBIAS)
    assert (feed, shunt, degen) == (pytest.approx(568.95, rel=2e-3), pytest.approx(478.2, rel=2e-3),
                                    pytest.approx(147.11, rel=2e-3))


def test_resbias_text_sets_each_resistor():
    text = fr.resbias_text(RESBIAS, 1200, 330, 160)
    for name in ("XR3", "XR4"):
        assert fr.ohms("rhigh", *size(text, name)) == pytest.approx(1200, rel=1e-4)
    for name in ("XR5", "XR6"):
        assert fr.ohms("rppd", *size(text, name)) == pytest.approx(330, rel=1e-4)
    assert fr.ohms("rppd", *size(text, "XR7")) == pytest.approx(160, rel=1e-4)
    assert line(text, "XR1") == line(RESBIAS, "XR1")
    assert fr.resbias_text(RESBIAS, None, None, None) == RESBIAS


def test_resbias_text_at_zero_feed_puts_the_bases_on_vr():
    text = fr.resbias_text(RESBIAS, 0, 478, 147)
    assert line(text, "VR3").split() == ["VR3", "VR", "BP", "0"]
    assert line(text, "VR4").split() == ["VR4", "VR", "BN", "0"]
    assert "XR3" not in text.split()


def test_resbias_text_fails_on_a_garbled_netlist():
    with pytest.raises(fr.RunError):
        fr.resbias_text(RESBIAS.replace("XR7 SD", "XR9 SD"), 600, 460, 147)
    with pytest.raises(fr.RunError):
        fr.resbias_text(RESBIAS.replace("rppd w=4e-6 l=2.0e-6", "rppd w=4e-6"), 600, 460, 147)
    with pytest.raises(fr.RunError):
        fr.resbias_text(RESBIAS.replace(".subckt resbias", ".subckt other"), 600, 460, 147)


def fake_setup(tmp_path, deck):
    cells = {name: f".subckt {name} a\n.ends\n" for name in fr.CELLS}
    return types.SimpleNamespace(corner="tt", header="* header\n.temp 27\n", options="method=gear",
                                 deck=deck, networks="* networks\n.subckt ifload p n\n.ends ifload\n",
                                 cells=cells, post=["python3", "-m", "kaumix.post", "compare"], out=tmp_path)


def test_write_deck_lays_out_run_and_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    setup = fake_setup(tmp_path, "* compare\n.include networks.inc\nvcc vcc 0 3\n.control\ntran 10p 780n 0 10p\n.endc\n")
    fr.write_deck(tmp_path / "run", setup, "RESBIAS-TEXT")
    deck = (tmp_path / "run/run.sp").read_text().split("\n")
    assert deck.index(".include cells.spice") < deck.index("* networks") < deck.index("vcc vcc 0 3")
    assert ".option method=gear" in deck and ".temp 27" in deck
    # one ns past the last measured window, nothing else changed
    assert "tran 10p 781n 0 10p" in deck and not any("780n" in l for l in deck)
    cells = (tmp_path / "run/cells.spice").read_text()
    assert all(f".subckt {name} a" in cells for name in fr.CELLS) and "RESBIAS-TEXT" in cells
    assert "set num_threads=1" in (tmp_path / "run/.spiceinit").read_text()


def test_write_deck_fails_on_an_unknown_include_or_stop(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(fr.RunError):
        fr.write_deck(tmp_path / "a", fake_setup(tmp_path, "* c\n.include networks.inc\n.include other.inc\ntran 1p 1n\n"), "")
    with pytest.raises(fr.RunError):
        fr.write_deck(tmp_path / "b", fake_setup(tmp_path, "* c\nvcc vcc 0 3\ntran 1p 1n\n"), "")
    with pytest.raises(fr.RunError):
        fr.write_deck(tmp_path / "c", fake_setup(tmp_path, "* c\n.include networks.inc\ntran 1p 1u\n"), "")


def test_a_missing_netlist_fails(tmp_path):
    for name in fr.CELLS:
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} a\n.ends\n")
    with pytest.raises(fr.RunError, match="resbias.spice is missing"):
        fr.Setup("tt", tmp_path, tmp_path / "out")


def deck_folder(tmp_path, body):
    folder = tmp_path / "sim"
    folder.mkdir()
    (folder / "run.sp").write_text("* test\n" + body + "\n.control\ntran 1n 10n\nwrite compare.raw\n.endc\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def test_simulate_runs_a_good_deck(tmp_path):
    folder = deck_folder(tmp_path, "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k")
    fr.simulate(folder)
    assert (folder / "compare.raw").is_file()


def test_simulate_fails_on_a_deck_that_ngspice_rejects(tmp_path):
    folder = deck_folder(tmp_path, "v1 a 0 1\nx1 a 0 nosuchcell")
    with pytest.raises(fr.RunError):
        fr.simulate(folder)


def post_setup(tmp_path, printed, code=0):
    script = f"import sys; print({printed!r}); sys.exit({code})"
    return types.SimpleNamespace(post=["python3", "-c", script], out=tmp_path)


NAMES = ["op1db_act_dbm", "op1db_res_dbm", "op1db_gain_db", "gain_delta_db", "iq_delta_pct", "gain_act_db",
         "gain_res_db", "iq_act_ma", "iq_res_ma"]


def test_read_figures_takes_every_figure(tmp_path):
    printed = "\n".join(f"{name} = {k + 0.5}" for k, name in enumerate(NAMES))
    values = fr.read_figures(tmp_path, post_setup(tmp_path, printed))
    assert values["gain_delta_db"] == 3.5 and values["iq_res_ma"] == 8.5


def test_read_figures_fails_on_a_missing_figure_or_a_stray_line(tmp_path):
    with pytest.raises(fr.RunError):
        fr.read_figures(tmp_path, post_setup(tmp_path, "\n".join(f"{n} = 1" for n in NAMES[:-1])))
    with pytest.raises(fr.RunError):
        fr.read_figures(tmp_path, post_setup(tmp_path, "\n".join([f"{n} = 1" for n in NAMES] + ["garbled"])))


def test_read_figures_records_the_error_of_a_run_with_no_files(tmp_path):
    setup = types.SimpleNamespace(post=["python3", "-m", "kaumix.post", "compare", "--start-dbm", "-24", "--step-db", "2",
                                        "--steps", "13", "--step-ns", "60"], out=tmp_path)
    values = fr.read_figures(tmp_path, setup)
    assert values["error"].startswith("Error") and "sweep_error" in values
    assert not fr.matched(values)


def plant(shunt, degen, feed=1200):
    """a linear stand-in for the compare run: the reference's gain follows its input resistance in dB,
    its current rises with the degeneration"""
    return {"gain_delta_db": -0.9 * (20 * math.log10(fr.parallel(feed, shunt)) - 48.3),
            "iq_delta_pct": -0.05 * (degen - 160)}


@pytest.mark.parametrize("shunt, degen", [(400, 147), (250, 180), (500, 120)])
def test_next_values_steps_the_right_way_and_settles(shunt, degen):
    history = [(shunt, degen, plant(shunt, degen))]
    first = fr.next_values(history, 1200)
    gain, iq = history[0][2]["gain_delta_db"], history[0][2]["iq_delta_pct"]
    # a reference gain too low (delta above 0) needs a larger shunt; a current too low, more degeneration
    assert (first[0] > shunt) == (gain > 0) and (first[1] > degen) == (iq > 0)
    for _ in range(3):
        shunt, degen = fr.next_values(history, 1200)
        history.append((shunt, degen, plant(shunt, degen)))
    assert abs(history[-1][2]["gain_delta_db"]) < fr.GAIN_AIM and abs(history[-1][2]["iq_delta_pct"]) < fr.IQ_AIM


def result(feed, res, gain=0.0, iq=0.0):
    return (feed, [(400.0, 150.0, {"op1db_res_dbm": res, "op1db_act_dbm": -1.8, "op1db_gain_db": -1.8 - res,
                                   "gain_delta_db": gain, "iq_delta_pct": iq})], "")


@pytest.mark.parametrize("order", [1, -1])
def test_tables_judge_against_the_best_matched_reference(order):
    setup = types.SimpleNamespace(built=(569.0, 478.0, 147.0))
    results = [result(300, -2.5), result(600, -2.1), result(1200, -1.0, gain=0.8),
               (0, [(478.0, 147.0, {"error": "Error: compare: no compression", "gain_res_db": -90.0,
                                    "gain_act_db": 7.9})], "not matchable")][::order]
    table, runs, verdict, best = fr.tables(setup, results)
    assert best[0] == "600" and "+0.30 dB" in verdict and "missed" in verdict
    assert "| 1200 |" in table and "| no |" in table and "no: Error: compare" in table


def test_tables_with_no_matched_reference_judge_nothing():
    setup = types.SimpleNamespace(built=(569.0, 478.0, 147.0))
    assert fr.tables(setup, [result(600, -2.0, iq=1.5)])[3] is None
