import math

import numpy as np
import pytest

from kaumix import figures, modes, post
from kaumix.netlist import Device

from test_post import write_raw


def mos(path, model, d, g, s, b):
    return Device(path, model, "biasgen", {"d": d, "g": g, "s": s, "b": b})


def test_lead_vector_by_terminal():
    assert modes.lead_vector(mos("x.m1", "sg13_hv_pmos", "out", "g", "vcc", "vcc"), "vcc") == "i(@n.x.m1.nsg13_hv_pmos[ids])"
    assert modes.lead_vector(mos("x.m2", "sg13_hv_nmos", "vcc", "g", "out", "0"), "vcc") == "i(@n.x.m2.nsg13_hv_nmos[ids])"
    # a gate or a bulk on the net carries no conduction current
    assert modes.lead_vector(mos("x.m3", "sg13_hv_nmos", "a", "vcc", "0", "0"), "vcc") is None
    assert modes.lead_vector(mos("x.m4", "sg13_hv_pmos", "a", "g", "vccg", "vcc"), "vcc") is None
    hbt = Device("x.q1", "npn13g2", "ifbuf", {"c": "vcc", "b": "b", "e": "e", "s": "0"})
    assert modes.lead_vector(hbt, "vcc") == "i(@q.x.q1.qnpn13g2[ic])"
    # a PMOS drain or an NMOS source on the supply would conduct backwards: refused, not skipped
    with pytest.raises(figures.FigureError):
        modes.lead_vector(mos("x.m5", "sg13_hv_pmos", "vcc", "g", "a", "vcc"), "vcc")
    with pytest.raises(figures.FigureError):
        modes.lead_vector(mos("x.m6", "sg13_hv_nmos", "a", "g", "vcc", "0"), "vcc")


def raw_of(**vectors):
    time = np.linspace(0, 20e-9, 201)
    out = {"time": time}
    for name, value in vectors.items():
        out[name] = value(time) if callable(value) else np.full_like(time, value)
    return out


def test_leads_average_each_and_fail_on_missing_or_resistor():
    devices = [mos("x.ma", "sg13_hv_pmos", "o", "g", "vcc", "vcc"), mos("x.mb", "sg13_hv_nmos", "vcc", "g", "o", "0")]
    raw = raw_of(**{"i(@n.x.ma.nsg13_hv_pmos[ids])": 2e-6,
                    "i(@n.x.mb.nsg13_hv_nmos[ids])": lambda t: 1e-6 + 1e-6 * np.sin(2 * math.pi * 1e8 * t)})
    found = modes.leads(raw, devices, [], "vcc", 0, 20e-9)
    assert found["x.ma"] == pytest.approx(2e-6, rel=1e-6)
    assert found["x.mb"] == pytest.approx(1e-6, rel=1e-3)
    with pytest.raises(figures.FigureError, match="resistors"):
        modes.leads(raw, devices, [("x.r1", "rhigh")], "vcc", 0, 20e-9)
    del raw["i(@n.x.mb.nsg13_hv_nmos[ids])"]
    with pytest.raises(figures.FigureError, match="saved no current"):
        modes.leads(raw, devices, [], "vcc", 0, 20e-9)
    with pytest.raises(figures.FigureError):
        modes.leads(raw, [], [], "vcc", 0, 20e-9)


def test_settle_time_known_answer_and_refusals():
    ends = np.arange(10, 40) * 1e-8
    powers = np.full(ends.size, -20.0)
    powers[:7] = -30.0          # out of band until the window ending at ends[6]
    powers[7] = -20.4           # inside the 0.5 dB band
    took, settled = modes.settle_time(ends, powers, 0.5, 0.5e-7)
    assert settled == pytest.approx(-20.0)
    assert took == pytest.approx(ends[7] - 0.5e-7)
    # a swap: the first windows high instead of low is still out of band
    took_high, _ = modes.settle_time(ends, -40 - powers, 0.5, 0.5e-7)
    assert took_high == pytest.approx(took)
    # a later excursion moves the time: the output must stay in the band
    later = powers.copy()
    later[20] = -21.0
    assert modes.settle_time(ends, later, 0.5, 0.5e-7)[0] == pytest.approx(ends[21] - 0.5e-7)
    drifting = powers.copy()
    drifting[-5:] = [-20.3, -20.2, -20.1, -20.0, -19.9]
    with pytest.raises(figures.FigureError, match="not settled"):
        modes.settle_time(ends, drifting, 0.5, 0.5e-7)
    with pytest.raises(figures.FigureError, match="never woke"):
        modes.settle_time(ends, np.full(ends.size, -20.0), 0.5, 0.5e-7)
    assert modes.settle_time(ends, np.full(ends.size, -20.0), 0.5, 0.5e-7, must_move=False) == (0.0, -20.0)
    # the last five windows 1 ns apart agree, but the output still climbs over the last 50 ns
    fine = np.arange(0, 200) * 1e-9 + 10e-9
    creeping = np.minimum(-20.0, -25.0 + 0.05 * np.arange(200) * 1.0)
    creeping[-5:] = creeping[-5]
    creeping[-60:-5] = creeping[-5] - 0.02 * np.arange(55, 0, -1)
    with pytest.raises(figures.FigureError, match="not settled"):
        modes.settle_time(fine, creeping, 0.5, 0.0)
    with pytest.raises(figures.FigureError, match="five at least"):
        modes.settle_time(ends, powers, 0.5, 0.5e-7, hold=30e-9)
    # a slow tail (tau 400 ns, 0.3 dB left at the end): its last 50 ns move 0.036 dB, inside a fifth of
    # the band, but carried on for 200 ns it drifts 0.15 dB: refused; the same tail with 0.05 dB left
    # passes and reads the time at the band's edge
    slow = -20.0 - 0.3 * np.exp(-(fine - fine[-1]) / 400e-9)
    slow[:20] = -30.0
    with pytest.raises(figures.FigureError, match="drifts"):
        modes.settle_time(fine, slow, 0.5, 0.0, trend=True)
    assert modes.settle_time(fine, slow, 0.5, 0.0)[0] == pytest.approx(fine[20])
    gentle = -20.0 - 0.05 * np.exp(-(fine - fine[-1]) / 400e-9)
    gentle[:20] = -30.0
    assert modes.settle_time(fine, gentle, 0.5, 0.0, trend=True)[0] == pytest.approx(fine[20])
    # falling instead of rising: refused the same
    with pytest.raises(figures.FigureError, match="drifts"):
        modes.settle_time(fine, -40.0 - slow, 0.5, 0.0, trend=True)
    garbled = powers.copy()
    garbled[3] = math.nan
    with pytest.raises(figures.FigureError):
        modes.settle_time(ends, garbled, 0.5, 0.5e-7)
    with pytest.raises(figures.FigureError):
        modes.settle_time(ends[:5], powers[:5], 0.5, 0.5e-7)
    with pytest.raises(figures.FigureError):
        modes.settle_time(ends[::-1], powers, 0.5, 0.5e-7)


def test_wake_windows_span():
    ends = modes.wake_windows(20e-9, 100e-9)
    assert ends[0] == pytest.approx(30e-9)
    assert ends[-1] == pytest.approx(100e-9)
    assert np.diff(ends) == pytest.approx(1e-9)
    with pytest.raises(figures.FigureError):
        modes.wake_windows(20e-9, 32e-9)


CELLS = """
.subckt biasgen vcc vss
xm1 o g vcc vcc sg13_hv_pmos w=1u l=1u ng=1
xm2 o g vss vss sg13_lv_nmos w=1u l=1u ng=1
xq1 vcc g o vss npn13G2 Nx=1
.ends
"""
RUN = "* wake\n.param en=1 prf=-30 plo=0\nxa vcc 0 biasgen\n.control\ntran 10p 300n\n.endc\n"
# signoff adds a run's conditions as .param lines at the deck's end: the last one is the run's
RUN_CARRIER = RUN + ".param vdd=3.6\n.param prf=-3.0\n"


def test_wake_post_times_the_ramp_and_compares_the_gains(tmp_path, capsys):
    """An IF tone whose amplitude steps up 60 ns after each rise: the wake takes 60 to 70 ns (a window
    ends within 10 ns of the step), and a second wake at half the amplitude shows -6.02 dB of gain."""
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(RUN)
    time = np.arange(0, 300e-9 + 1e-13, 50e-12)
    amp = np.where(time < 80e-9, 0.01, 0.2)
    amp = np.where(time >= 150e-9, 1e-4, amp)
    amp = np.where(time >= 220e-9, 0.1, amp)
    tone = amp * np.sin(2 * math.pi * 1e8 * time)
    # VA rises over 20 ns after each rise and is 0 while off. VCQ is low (0.3 V) for the first 10 ns of
    # each wake, before VA is up; once VA is up it sags to 0.9 V after the first rise and to 0.7 V after
    # the second. Off (from just after the fall at 150 ns to the rise at 160 ns) is in neither wake.
    def lines(first, second):
        va = 1.8 * np.clip((time - 20e-9) / 20e-9, 0, 1)
        va = np.where(time >= 151e-9, 1.8 * np.clip((time - 160e-9) / 20e-9, 0, 1), va)
        dip = lambda at, low: np.where(np.abs(time - at) < 5e-9, 1.9 - low, 0.0)
        early = (np.abs(time - 25e-9) <= 5e-9) | (np.abs(time - 165e-9) <= 5e-9)
        vcq = np.where(early, 0.3, 1.9 - dip(50e-9, first) - dip(190e-9, second))
        return va, np.where((time >= 151e-9) & (time < 160e-9), 0.5, vcq)
    va, vcq = lines(0.9, 0.7)
    vectors = {"time": time, "v(ifp)": tone / 2, "v(ifn)": -tone / 2, "v(vcc)": np.full_like(time, 3.3),
               "v(xa.o)": np.zeros_like(time), "v(xa.g)": np.zeros_like(time), "v(vcq)": vcq, "v(va)": va}
    write_raw(tmp_path / "wake.raw", vectors)
    options = ["wake", "--dir", str(tmp_path), "--toggle-ns", "20,150,160"]
    assert post.main(options + ["--prf", "-30", "--vcq", "VCQ", "--bias", "VA"]) == 0
    out = "\n" + capsys.readouterr().out
    value = lambda name: float(out.split(f"\n{name} = ")[1].split()[0])
    assert 60 <= value("wake_time_ns") <= 71
    # rewake: the amplitude arrives 60 ns after the second rise as well
    assert 60 <= value("rewake_time_ns") <= 71
    assert value("toggle_gain_delta_db") == pytest.approx(-6.02, abs=0.02)
    # 0.2 V differential in 400 ohm: 10 log10(0.2^2 / 2 / 400 / 1e-3) = -13.01 dBm, gain +16.99 dB
    assert value("wake_gain_db") == pytest.approx(16.99, abs=0.02)
    assert value("wake_vcq_min_v") == pytest.approx(0.9)
    assert value("rewake_vcq_min_v") == pytest.approx(0.7)
    assert value("vcq_min_v") == pytest.approx(0.7)
    # the sags in the other order: each wake keeps its own, the lowest is the first's
    vectors["v(va)"], vectors["v(vcq)"] = lines(0.7, 0.9)
    write_raw(tmp_path / "wake.raw", vectors)
    assert post.main(options + ["--vcq", "vcq", "--bias", "va"]) == 0
    out = "\n" + capsys.readouterr().out
    assert value("wake_vcq_min_v") == pytest.approx(0.7)
    assert value("rewake_vcq_min_v") == pytest.approx(0.9)
    assert value("vcq_min_v") == pytest.approx(0.7)
    # judged from the edge, VCQ's low start counts
    assert post.main(options + ["--vcq", "vcq"]) == 0
    out = "\n" + capsys.readouterr().out
    assert value("wake_vcq_min_v") == pytest.approx(0.3)
    # a bias line that never comes up in the second wake: refused
    vectors["v(va)"] = np.where(time >= 151e-9, 0.0, vectors["v(va)"])
    write_raw(tmp_path / "wake.raw", vectors)
    assert post.main(options + ["--vcq", "vcq", "--bias", "va"]) == 1
    assert "never came up" in capsys.readouterr().out
    vectors["v(va)"], vectors["v(vcq)"] = lines(0.9, 0.7)
    write_raw(tmp_path / "wake.raw", vectors)
    # the run at RF -3 dBm (signoff's .param at the deck's end): the same output is 27 dB less gain
    (tmp_path / "run.sp").write_text(RUN_CARRIER)
    assert post.main(["wake", "--dir", str(tmp_path), "--toggle-ns", "20,150,160"]) == 0
    out = "\n" + capsys.readouterr().out
    assert value("wake_gain_db") == pytest.approx(16.99 - 27, abs=0.02)
    assert "vcq_min_v" not in out
    # a post told another power than the run's, a run with no prf, or a VCQ node it did not save: refused
    assert post.main(["wake", "--dir", str(tmp_path), "--prf", "-30", "--toggle-ns", "20,150,160"]) == 1
    assert post.main(["wake", "--dir", str(tmp_path), "--toggle-ns", "20,150,160", "--vcq", "xa.vcq"]) == 1
    assert post.main(["wake", "--dir", str(tmp_path), "--toggle-ns", "20,150,160", "--vcq", "vcq", "--bias", "xa.va"]) == 1
    (tmp_path / "run.sp").write_text(RUN.replace("prf=-30 ", ""))
    assert post.main(["wake", "--dir", str(tmp_path), "--toggle-ns", "20,150,160"]) == 1
    (tmp_path / "run.sp").write_text(RUN.replace("prf=-30", "prf={p}"))
    assert post.main(["wake", "--dir", str(tmp_path), "--toggle-ns", "20,150,160"]) == 1
    assert "Error" in capsys.readouterr().out


def test_wake_post_fails_on_garbled_edges_or_missing_run(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(RUN)
    assert post.main(["wake", "--dir", str(tmp_path), "--toggle-ns", "20,150,160"]) == 1
    time = np.arange(0, 300e-9, 50e-12)
    write_raw(tmp_path / "wake.raw", {"time": time, "v(ifp)": np.zeros_like(time), "v(ifn)": np.zeros_like(time),
                                      "v(vcc)": np.full_like(time, 3.3), "v(xa.o)": np.zeros_like(time),
                                      "v(xa.g)": np.zeros_like(time)})
    for edges in ("20,150", "a,b,c", "150,20,160", "400"):
        assert post.main(["wake", "--dir", str(tmp_path), "--toggle-ns", edges]) == 1
    assert "Error" in capsys.readouterr().out


def test_wake_post_single_edge(tmp_path, capsys):
    """One edge (IREF arriving): the output at 0.02 V until 150 ns, then 0.2 V: a wake of 100 to 110 ns
    after an edge at 50 ns, and no toggle figure."""
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(RUN)
    time = np.arange(0, 300e-9 + 1e-13, 50e-12)
    tone = np.where(time < 150e-9, 0.02, 0.2) * np.sin(2 * math.pi * 1e8 * time)
    zeros = np.zeros_like(time)
    write_raw(tmp_path / "wake.raw", {"time": time, "v(ifp)": tone / 2, "v(ifn)": -tone / 2, "v(vcc)": zeros + 3.3,
                                      "v(xa.o)": zeros, "v(xa.g)": zeros})
    assert post.main(["wake", "--dir", str(tmp_path), "--toggle-ns", "50"]) == 0
    out = "\n" + capsys.readouterr().out
    took = float(out.split("\nwake_time_ns = ")[1].split()[0])
    assert 100 <= took <= 111
    assert "toggle_gain_delta_db" not in out


def test_wake_post_refuses_a_wake_that_still_creeps(tmp_path, capsys):
    """The output arrives 60 ns after each rise, then climbs 2 % per 100 ns: 0.09 dB over the last 50 ns
    of the first wake, inside a fifth of the band, but 0.34 dB when carried on for 200 ns: the run ended
    too early, and no wake time is printed. Flat after arriving, the same run gives one."""
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(RUN)
    time = np.arange(0, 300e-9 + 1e-13, 50e-12)
    for creep, printed in ((0.2e6, False), (0.0, True)):
        amp = np.where(time < 80e-9, 0.01, 0.2 * (1 + creep * (time - 80e-9)))
        amp = np.where(time >= 150e-9, 1e-4, amp)
        amp = np.where(time >= 220e-9, 0.1, amp)
        tone = amp * np.sin(2 * math.pi * 1e8 * time)
        zeros = np.zeros_like(time)
        write_raw(tmp_path / "wake.raw", {"time": time, "v(ifp)": tone / 2, "v(ifn)": -tone / 2, "v(vcc)": zeros + 3.3,
                                          "v(xa.o)": zeros, "v(xa.g)": zeros})
        assert post.main(["wake", "--dir", str(tmp_path), "--toggle-ns", "20,150,160"]) == 0
        out = "\n" + capsys.readouterr().out
        # a creeping wake gives no time and no toggle gain (their rows fail); the stress is still printed
        assert ("\nwake_time_ns = " in out) == printed and ("\ntoggle_gain_delta_db = " in out) == printed
        assert ("drifts" in out) != printed
        assert "vce_max_v = " in out
    # only the second wake creeps: the first's time is not printed either, under the name the row reads
    amp = np.where(time < 80e-9, 0.01, 0.2)
    amp = np.where(time >= 150e-9, 1e-4, amp)
    amp = np.where(time >= 220e-9, 0.1 * (1 + 0.2e6 * (time - 220e-9)), amp)
    tone = amp * np.sin(2 * math.pi * 1e8 * time)
    write_raw(tmp_path / "wake.raw", {"time": time, "v(ifp)": tone / 2, "v(ifn)": -tone / 2, "v(vcc)": zeros + 3.3,
                                      "v(xa.o)": zeros, "v(xa.g)": zeros})
    assert post.main(["wake", "--dir", str(tmp_path), "--toggle-ns", "20,150,160"]) == 0
    out = "\n" + capsys.readouterr().out
    assert "\nwake_time_ns = " not in out and "\nrewake_time_ns = " not in out and "* wake: settled" in out
