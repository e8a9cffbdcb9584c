import subprocess
import types

import pytest

from kaumix import trim, trimmed


# --- one RF power for the deck and the post -----------------------------------------------------

def test_rf_power_from_the_command():
    assert trimmed.rf_power(["--prf", "-8", "--periods", "2"], {}) == (-8.0, ["--periods", "2", "--prf", "-8"])
    assert trimmed.rf_power(["--prf=-3"], {}) == (-3.0, ["--prf", "-3"])


def test_rf_power_the_rows_own_wins_either_way():
    assert trimmed.rf_power(["--prf", "-8"], {"SIGNOFF_PRF": "-3"}) == (-3.0, ["--prf", "-3"])
    assert trimmed.rf_power(["--prf", "-3"], {"SIGNOFF_PRF": "-8"}) == (-8.0, ["--prf", "-8"])
    assert trimmed.rf_power([], {"SIGNOFF_PRF": "-30"}) == (-30.0, ["--prf", "-30"])


def test_rf_power_absent_leaves_the_options_alone():
    assert trimmed.rf_power(["--start-dbm", "-24"], {"SIGNOFF_VDD": "3.3"}) == (None, ["--start-dbm", "-24"])


@pytest.mark.parametrize("options, env", [(["--prf", "loud"], {}), ([], {"SIGNOFF_PRF": "nan"}),
                                          ([], {"SIGNOFF_PRF": ""}), (["--prf", "inf"], {})])
def test_rf_power_garbled_fails(options, env):
    with pytest.raises(trim.TrimError):
        trimmed.rf_power(options, env)


def test_deck_sets_prf_after_the_decks_own():
    text = trimmed.deck("convert", "/r/header.spice", "/r/cells.spice", 6, -8.0)
    lines = text.split("\n")
    own = [k for k, line in enumerate(lines) if line.startswith(".param prf=")]
    assert lines[own[0]].startswith(".param prf=-30")          # the deck's default
    assert lines[own[-1]] == ".param prf=-8" and own[-1] > own[0]
    assert lines[-3:] == [".param prf=-8", ".end", ""]
    assert ".param code=6" in lines
    assert "(trimmed code 6)" in lines[0]


def test_deck_without_prf_keeps_the_decks_own():
    text = trimmed.deck("convert", "/r/header.spice", "/r/cells.spice", 8)
    assert [line for line in text.split("\n") if "prf=" in line and line.startswith(".param")] == [".param prf=-30 plo=0"]


def test_deck_that_never_reads_prf_fails():
    with pytest.raises(trim.TrimError, match="prf"):
        trimmed.deck("p1db", "/r/header.spice", "/r/cells.spice", 8, -8.0)


def test_last_param_reaches_the_source(tmp_path):
    """ngspice takes the last .param prf for an expression written before it, as the trimmed deck needs."""
    deck = tmp_path / "t.sp"
    deck.write_text("* last param\n.param prf=-30\n.param arf={sqrt(1e-3*pow(10,prf/10)*400)/2}\n"
                    "v1 a 0 {arf}\nr1 a 0 1k\n.param prf=-8\n.control\nop\nprint v(a)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    value = trim.read_values(done.stdout, ["v(a)"])["v(a)"]
    assert value == pytest.approx((1e-3 * 10 ** -0.8 * 400) ** 0.5 / 2, rel=1e-6)


def test_main_hands_one_power_to_deck_and_post(tmp_path, monkeypatch):
    seen = {}

    class Runner:
        def __init__(self, *args):
            pass

        def point(self, code, temp):
            return (0.5,)

    monkeypatch.setattr(trim, "Runner", Runner)
    monkeypatch.setattr(trim, "search", lambda measure: (7, {}))
    monkeypatch.setattr(subprocess, "run", lambda *a, **k: types.SimpleNamespace(
        returncode=0, stdout="Doing analysis at TEMP = 85.000000\n", stderr=""))
    monkeypatch.setattr(trimmed.post, "main", lambda argv: seen.setdefault("post", argv) and 0)
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice",
                        "SIGNOFF_VLOGIC": "1.2", "SIGNOFF_TEMP": "85", "SIGNOFF_PRF": "-3"}.items():
        monkeypatch.setenv(name, str(value))
    assert trimmed.main(["convert", "--prf", "-8"]) == 0
    assert seen["post"] == ["convert", "--dir", str(tmp_path), "--prf", "-3"]
    assert (tmp_path / "run.sp").read_text().split("\n")[-3] == ".param prf=-3"
