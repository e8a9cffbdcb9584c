import math

import numpy as np
import pytest

from kaumix import blocks, figures, raw


def write_raw(path, vectors, scale=None, complex_data=False):
    """A binary ngspice raw file of one plot: scale (e.g. time) first, then the vectors."""
    names = ([scale] if scale else []) + [name for name in vectors if name != scale]
    columns = [np.asarray(vectors[name], complex if complex_data else float) for name in names]
    points = columns[0].size
    head = ["Title: test", f"Plotname: {'AC Analysis' if complex_data else 'Transient Analysis'}",
            f"Flags: {'complex' if complex_data else 'real'}", f"No. Variables: {len(names)}", f"No. Points: {points}",
            "Variables:", *(f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)), "Binary:", ""]
    table = np.column_stack(columns)
    if complex_data:
        body = np.stack([table.real, table.imag], axis=-1).astype("<f8").tobytes()
    else:
        body = table.astype("<f8").tobytes()
    path.write_bytes("\n".join(head).encode() + body)


def write_op(path, values):
    write_raw(path, {name: [value] for name, value in values.items()})


# ---- gm_tb

GM_OP = {"i(vmpl)": 2.1e-3, "i(vmnl)": 1.9e-3, "i(vmpr)": 2.2e-3, "i(vmnr)": 2.0e-3, "v(va)": 1.7, "v(vsnk)": 1.2,
         "v(bpl)": 0.92, "v(bnl)": 0.92, "v(xlin.ap)": 1.71, "v(xlin.an)": 1.71, "v(xlin.eqp)": 0.93, "i(vcql)": 1e-3,
         "v(cpl)": 1.0, "v(xgl.ep)": 0.2, "v(vcql)": 1.85, "v(bpr)": 0.92, "v(bnr)": 0.92, "v(xres.vr)": 0.93,
         "i(vcqr)": 1e-4, "i(vscl)": 1.6e-3, "v(scl)": 0.7, "v(xlin.sep)": 0.1, "v(vbq)": 1.83}


def gm_ac(zin_l=400 - 100j, gm_l=0.020, zin_r=500 + 0j, gm_r=0.010, frequency=900e6):
    """AC values of both copies: 1 V differential EMF through 50 ohm into zin, gm from the bases' voltage."""
    values = {"frequency": frequency}
    for side, zin, gm in (("l", zin_l, gm_l), ("r", zin_r, gm_r)):
        vd = zin / (zin + 50)  # at the pins, 1 V EMF
        vb = 0.8 * vd  # the bases see part of it
        values.update({f"v(sp{side})": 0.5, f"v(sn{side})": -0.5, f"v(rfp{side})": vd / 2, f"v(rfn{side})": -vd / 2,
                       f"v(bp{side})": vb / 2, f"v(bn{side})": -vb / 2, f"i(vmp{side})": gm * vb / 2,
                       f"i(vmn{side})": -gm * vb / 2})
    return values


def gm_folder(tmp_path, **ac):
    write_op(tmp_path / "gm_tb.op.raw", GM_OP)
    write_raw(tmp_path / "gm_tb.ac.raw", {k: [v] for k, v in gm_ac(**ac).items()}, "frequency", complex_data=True)
    return tmp_path


def test_gm_known_values(tmp_path):
    f = blocks.gm_tb(gm_folder(tmp_path))
    assert f["iq_l_ma"] == pytest.approx(4.0)
    assert f["iq_r_ma"] == pytest.approx(4.2)
    assert f["iq_delta_pct"] == pytest.approx(5.0)
    assert f["iqc_l_ua"] == pytest.approx(500.0)
    assert f["vce_qgm_l_v"] == pytest.approx(0.8)
    assert f["vce_qc_l_v"] == pytest.approx(0.92)
    assert f["iqf_r_ua"] == pytest.approx(100.0)
    assert f["isc_l_ma"] == pytest.approx(1.6)
    assert f["vce_qs_l_v"] == pytest.approx(0.6)
    assert f["sense_ratio_l"] == pytest.approx(2.5)
    assert f["gm_l_ms"] == pytest.approx(20.0)
    assert f["gm_r_ms"] == pytest.approx(10.0)
    assert f["gm_delta_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert f["zin_l_re"] == pytest.approx(400.0)
    assert f["zin_l_im"] == pytest.approx(-100.0)
    assert f["zin_r_re"] == pytest.approx(500.0)
    vb = 0.8 * abs((400 - 100j) / (450 - 100j))
    assert f["gt_l_ms"] == pytest.approx(20.0 * vb)


def test_gm_wrong_frequency_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.gm_tb(gm_folder(tmp_path, frequency=1e9))


def test_gm_missing_vector_fails(tmp_path):
    folder = gm_folder(tmp_path)
    write_op(folder / "gm_tb.op.raw", {k: v for k, v in GM_OP.items() if k != "v(xgl.ep)"})
    with pytest.raises(blocks.BlockError):
        blocks.gm_tb(folder)


def test_gm_sense_line_without_current_fails(tmp_path):
    folder = gm_folder(tmp_path)
    write_op(folder / "gm_tb.op.raw", {**GM_OP, "i(vscl)": -1e-6})
    with pytest.raises(blocks.BlockError):
        blocks.gm_tb(folder)


def test_gm_garbled_raw_fails(tmp_path):
    folder = gm_folder(tmp_path)
    (folder / "gm_tb.ac.raw").write_bytes((folder / "gm_tb.ac.raw").read_bytes()[:-8])
    with pytest.raises(raw.RawError):
        blocks.gm_tb(folder)


# ---- gm_compress_tb

PINS = [-30, -20, -14, -12, -11, -10, -9, -7, -5, -3]


def lin_gain(pin):
    # flat, a 0.3 dB bump at -14 dBm, then 0.5 dB/dB from -10 dBm: -1 dB at -8 dBm
    return 0.3 if pin == -14 else (-0.5 * (pin + 10) if pin > -10 else 0.0)


def res_gain(pin):
    # 0.5 dB/dB from -14 dBm: -1 dB at -12 dBm
    return -0.5 * (pin + 14) if pin > -14 else 0.0


def compress_folder(folder, lgain=lin_gain, rgain=res_gain, pins=PINS, emf_dbm=None):
    time = np.arange(48e-9, 60e-9 + 1e-15, 2e-12)
    w = 2 * np.pi * 900e6 * time
    for pin in pins:
        half = figures.available_dbm_to_half_amplitude(pin if emf_dbm is None else emf_dbm)
        vectors = {"time": time, "v(spl)": half * np.sin(w), "v(snl)": -half * np.sin(w)}
        for side, gain, slope in (("l", lgain, 0.2e-3), ("r", rgain, 0.05e-3)):
            amp = 1e-3 * 10 ** ((pin + 30 + gain(pin)) / 20)  # 1 mA at -30 dBm, A peak differential
            avg = 4e-3 + slope * (pin + 30)  # both collectors together
            vectors[f"i(vmp{side})"] = avg / 2 + amp / 2 * np.sin(w + 0.3) + 1e-4 * np.sin(2 * w)
            vectors[f"i(vmn{side})"] = avg / 2 - amp / 2 * np.sin(w + 0.3) + 1e-4 * np.sin(2 * w)
        write_raw(folder / f"gm_compress_tb.pin{pin}.raw", vectors, "time")
    return folder


def test_compress_known_values(tmp_path):
    f = blocks.gm_compress_tb(compress_folder(tmp_path))
    assert f["ip1_lin_dbm"] == pytest.approx(-8.0, abs=1e-3)
    assert f["ip1_res_dbm"] == pytest.approx(-12.0, abs=1e-3)
    assert f["i1db_lin_ma"] == pytest.approx(10 ** (21 / 20), rel=1e-3)  # -8 + 30 - 1 dB(mA)
    assert f["i1db_res_ma"] == pytest.approx(10 ** (17 / 20), rel=1e-3)
    assert f["op1db_gain_db"] == pytest.approx(4.0, abs=1e-3)
    assert f["gmax_lin_db"] == pytest.approx(0.3, abs=1e-3)
    assert f["gmax_res_db"] == pytest.approx(0.0, abs=1e-6)
    assert f["iq_lin_ma"] == pytest.approx(4.0, rel=1e-4)
    assert f["iavg_lin_p1_ma"] == pytest.approx(4.0 + 0.2 * 22, rel=1e-4)
    assert f["irise_res_p1_pct"] == pytest.approx(100 * 0.05 * 18 / 4.0, rel=1e-3)
    assert f["step0_i1_lin_ma"] == pytest.approx(1.0, rel=1e-4)
    assert f["ss_gain_delta_db"] == pytest.approx(0.0, abs=1e-4)


def test_compress_swapped_copies_swap_the_sign(tmp_path):
    f = blocks.gm_compress_tb(compress_folder(tmp_path, lgain=res_gain, rgain=lin_gain))
    assert f["op1db_gain_db"] == pytest.approx(-4.0, abs=1e-3)
    assert blocks.judge("gm_compress_tb", f)[0][0] == "op1db_gain_db"


def test_compress_source_unlike_its_name_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.gm_compress_tb(compress_folder(tmp_path, emf_dbm=-30))


def test_compress_too_few_steps_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.gm_compress_tb(compress_folder(tmp_path, pins=[-30, -20]))


def test_compress_never_compressing_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        blocks.gm_compress_tb(compress_folder(tmp_path, lgain=lambda pin: 0.0))


def test_gain_peak_stops_at_compression():
    amps = [10 ** ((p + g) / 20) for p, g in zip([-30, -20, -10, 0], [0, 0.2, -1.5, 3.0])]
    assert blocks.gain_peak_db([-30, -20, -10, 0], amps) == pytest.approx(0.2)


# ---- quad_tb

QUAD_OP = {"v(qp)": 1.91, "v(qn)": 1.91, "v(rc)": 2.47, "v(cp)": 1.01, "v(cn)": 1.01, "v(lobp)": 1.85, "v(vbq)": 1.87,
           "v(ifp)": 1.07, "v(ifn)": 1.07, "v(vbuf)": 1.06, "v(xbuf.cfp)": 1.87, "i(vcc)": -0.013,
           "@n.xbuf.xm3.nsg13_hv_nmos[ids]": 3.5e-3}


def quad_step(folder, tag, irf, dip=False, off_dip=False, dead=None):
    time = np.arange(39e-9, 100e-9 + 1e-15, 2e-12)
    w = 2 * np.pi * 100e6 * time
    a1 = 300.0 * irf * 1e-3  # 300 ohm at the output
    aq = 320.0 * irf * 1e-3  # 320 ohm at the quad
    vd = a1 * np.sin(w) + 0.01 * a1 * np.sin(9 * w) + 0.001 * a1 * np.cos(10 * w) + 0.1 * a1 * np.sin(19 * w)
    vq = aq * np.sin(w) + 0.2 * aq * np.sin(19 * w)
    cn = np.full_like(time, 1.1)
    cn[np.argmin(abs(time - 39.5e-9))] = 1.8  # before the window: not judged
    ic = {f"i(@q.xquad.xq{k}.qnpn13g2[ic])": np.full_like(time, 1e-3) for k in range(1, 5)}
    if dip:  # Q3 and Q4 (on CN) pulled to a low Vce while they conduct
        cn[np.argmin(abs(time - 70e-9))] = 1.75
    if off_dip:  # the same dip at an instant when Q3 and Q4 carry nothing
        k = np.argmin(abs(time - 80e-9))
        cn[k] = 1.75
        for q in (3, 4):
            ic[f"i(@q.xquad.xq{q}.qnpn13g2[ic])"][k] = -1e-9
    if dead:
        ic[f"i(@q.xquad.{dead}.qnpn13g2[ic])"][:] = 0.0
    write_raw(folder / f"quad_tb.irf{tag}.raw", {
        "time": time, "v(qp)": 1.9 + vq / 2, "v(qn)": 1.9 - vq / 2, "v(cp)": np.full_like(time, 1.0), "v(cn)": cn,
        "v(ifp)": 1.0 + vd / 2, "v(ifn)": 1.0 - vd / 2, "v(xbuf.cfp)": 1.8 + vd / 2, "v(xbuf.cfn)": 1.7 - vd / 2,
        "v(lobp)": 1.85 + 0.15 * np.sin(10 * w), "v(lobn)": 1.85 - 0.15 * np.sin(10 * w),
        "v(irf)": np.full_like(time, irf), "v(idc)": np.full_like(time, max(2.0, irf + 0.1)),
        "i(vcc)": -0.013 - 0.001 * np.sin(w), **ic}, "time")


def quad_folder(folder, dip=False, off_dip=False, dead=None):
    write_op(folder / "quad_tb.op.raw", QUAD_OP)
    quad_step(folder, "02", 0.2)
    quad_step(folder, "10", 1.0, dip, off_dip, dead)
    return folder


def test_quad_known_values(tmp_path):
    f = blocks.quad_tb(quad_folder(tmp_path))
    assert f["dc_icc_ma"] == pytest.approx(13.0)
    assert f["dc_isink_ma"] == pytest.approx(3.5)
    assert f["dc_quad_vce_v"] == pytest.approx(0.9)
    assert f["ztrans_ohm_02"] == pytest.approx(300.0, rel=1e-3)
    assert f["ztrans_quad_ohm_10"] == pytest.approx(320.0, rel=1e-3)
    assert f["rl_dc_ohm"] == pytest.approx(280.0)
    assert f["quad_gain_ratio_02"] == pytest.approx(320.0 / (4 / math.pi * 280.0), rel=1e-3)
    assert f["buffer_gain_02"] == pytest.approx(300 / 320, rel=1e-3)
    assert f["rf900_dbc_02"] == pytest.approx(-40.0, abs=0.05)
    assert f["lo1g_dbc_10"] == pytest.approx(-60.0, abs=0.1)
    assert f["sum1g9_dbc_02"] == pytest.approx(-20.0, abs=0.05)
    assert f["sum1g9_quad_dbc_02"] == pytest.approx(20 * math.log10(0.2), abs=0.05)
    assert f["lo_base_diff_mv_02"] == pytest.approx(300.0, rel=1e-3)
    assert f["pif_dbm_10"] == pytest.approx(10 * math.log10(0.3 ** 2 / 800 / 1e-3), abs=0.01)
    assert f["icc_avg_ma_02"] == pytest.approx(13.0, rel=1e-4)
    assert f["idc_ma_10"] == pytest.approx(2.0)
    # the quad's Vce runs from QP's low against CN (1.1 V) to QP's high against CP (1.0 V)
    aq = 0.32 * 0.5 * 1.2  # the 19th harmonic adds at most 20%
    assert 1.9 - aq - 1.1 <= f["quad_vce_min_v_10"] <= 1.9 - 0.16 - 1.1 + 1e-6
    assert f["quad_vce_min_v_02"] > 0.7  # the dip before 40 ns is not judged
    assert f["follower_vce_min_v_02"] == pytest.approx(0.7)
    assert f["follower_vce_max_v_02"] == pytest.approx(0.8)
    assert f["sink_vds_min_v_02"] < 1.0 - 0.03
    assert f["vif_max_quad_ok_mv"] == pytest.approx(f["vif_mv_10"])
    assert f["follower_vce_min_v"] == pytest.approx(0.7)
    assert blocks.judge("quad_tb", f) == []


def test_quad_saturated_step_stops_it(tmp_path):
    f = blocks.quad_tb(quad_folder(tmp_path, dip=True))
    assert f["quad_vce_min_v_10"] < 0.3
    assert f["quad_vce_min_v"] == pytest.approx(f["quad_vce_min_v_10"])
    assert f["vif_max_quad_ok_mv"] == pytest.approx(f["vif_mv_02"])
    assert [m[0] for m in blocks.judge("quad_tb", f)] == ["quad_vce_min_v"]


def test_quad_cut_off_dip_is_not_saturation(tmp_path):
    f = blocks.quad_tb(quad_folder(tmp_path, off_dip=True))
    assert f["quad_vce_min_all_v_10"] == pytest.approx(1.9 - 0.16 * np.sin(2 * np.pi * 100e6 * 80e-9) - 1.75, abs=0.05)
    assert f["quad_vce_min_all_v"] < 0.3
    assert f["quad_vce_min_v"] > 0.3
    assert blocks.judge("quad_tb", f) == []


def test_quad_device_without_current_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.quad_tb(quad_folder(tmp_path, dead="xq2"))


def test_quad_no_steps_fails(tmp_path):
    write_op(tmp_path / "quad_tb.op.raw", QUAD_OP)
    with pytest.raises(blocks.BlockError):
        blocks.quad_tb(tmp_path)


def test_quad_short_run_fails(tmp_path):
    folder = quad_folder(tmp_path)
    time = np.arange(60e-9, 100e-9, 2e-12)
    write_raw(folder / "quad_tb.irf10.raw", {"time": time, **{k: np.ones_like(time) for k in (
        "v(qp)", "v(qn)", "v(cp)", "v(cn)", "v(ifp)", "v(ifn)", "v(xbuf.cfp)", "v(xbuf.cfn)", "v(lobp)", "v(lobn)",
        "v(irf)", "v(idc)", "i(vcc)", *(f"i(@q.xquad.xq{k}.qnpn13g2[ic])" for k in range(1, 5)))}}, "time")
    with pytest.raises(blocks.ERRORS):
        blocks.quad_tb(folder)


# ---- biasgen_tb

def biasgen_point(**changes):
    values = {name: 0.5 for name in blocks.LV_NODES}
    values.update({"v(va)": 1.7, "v(vsnk)": 1.2, "v(vcq)": 1.85, "i(vcq)": 1e-3, blocks.QZ_IC: 4.5e-4,
                   "v(vbq)": 1.9, "v(vbuf)": 1.06, "i(vif)": -7e-3, "v(rc)": 2.3, "i(vcp)": -4e-3, "i(vib)": 2e-3,
                   "v(sc)": 0.7, "i(vsc)": 2e-3, "v(xl.sep)": 0.08, "v(xl.eqp)": 0.92, "v(x1.nze)": 0.85,
                   "v(x1.pt)": 2.0, "v(sense)": 0.0, "v(x1.tn)": 0.0, "v(x1.tp)": 3.3, "v(x1.nps)": 2.1, "v(test)": 0.0,
                   "i(vcal)": -1 / 2400, "i(vrc)": 1e-3, "v(x1.offh)": 0.03, "v(vccb)": 3.3, "i(vvcc)": -7e-3})
    values.update(changes)
    return values


def biasgen_folder(folder, lv_code15=1.25, lv_stress=1.3, qz_code0=0.99, qz_stress=1.0):
    points = {
        "code0": biasgen_point(**{"i(vcp)": -3.4e-3, "v(x1.nze)": 1.85 - qz_code0}),
        "code8": biasgen_point(),
        "code15": biasgen_point(**{"i(vcp)": -4.6e-3, "v(trim3)": lv_code15, blocks.QZ_IC: 3e-4, "v(sc)": 0.6}),
        "test1": biasgen_point(**{"v(sense)": 0.5}),
        "test0": biasgen_point(**{"i(vcp)": -3.98e-3, "v(sense)": 2.5e-6}),
        "testopen": biasgen_point(**{"v(sense)": 5e-6, "v(test)": 0.03}),
        "vcc30": biasgen_point(),
        "vcc33": biasgen_point(**{"i(vrc)": 2e-3}),
        "vcc36": biasgen_point(**{"i(vrc)": 3e-3}),
        "stress": biasgen_point(**{"v(vccb)": 3.6, "v(x1.nu)": lv_stress, "v(vcq)": 1.97,
                                   "v(x1.nze)": 1.97 - qz_stress}),
        "off": biasgen_point(**{"v(va)": 0.05, "i(vvcc)": -7.7e-3, "v(sc)": 0.0}),
    }
    for name, values in points.items():
        write_op(folder / f"biasgen_tb.{name}.raw", values)
    return folder


def test_biasgen_known_values(tmp_path):
    f = blocks.biasgen_tb(biasgen_folder(tmp_path))
    assert f["icore_ma_c0"] == pytest.approx(3.4)
    assert f["icore_ma_c15"] == pytest.approx(4.6)
    assert f["code_step_pct"] == pytest.approx(2.0)
    assert f["icq_ma_c8"] == pytest.approx(1.0)
    assert f["ibuf_ma_c8"] == pytest.approx(3.5)
    assert f["isc_share_c8"] == pytest.approx(0.5)
    assert f["sense_ratio"] == pytest.approx(200.0)
    assert f["isense_ua_test1"] == pytest.approx(20.0)
    assert f["isense_na_test0"] == pytest.approx(0.1)
    assert f["isense_na_open"] == pytest.approx(0.2)
    assert f["icore_shift_pct"] == pytest.approx(100 * 0.02 / 3.98)
    assert f["ibleed_ma_at_30"] == pytest.approx(1.0 - 0.4 / 2.4)
    assert f["ibleed_ma_at_36"] == pytest.approx(3.0 - 0.4 / 2.4)
    assert f["ibleed_rise_ma"] == pytest.approx(2.0)
    assert f["lv_max_v"] == pytest.approx(1.3)
    assert f["hv_max_v"] == pytest.approx(3.6)
    assert f["vce_qs_c8"] == pytest.approx(0.62)
    assert f["vce_qs_min"] == pytest.approx(0.52)
    assert f["vce_qc_c8"] == pytest.approx(0.93)
    assert f["vce_qc_3v6"] == pytest.approx(1.05)
    assert f["vce_qz_c8"] == pytest.approx(1.0)
    assert f["vce_qzd_c8"] == pytest.approx(0.85)
    assert f["vce_qzd_3v6"] == pytest.approx(0.97)
    assert f["iqz_ma_c15"] == pytest.approx(0.3)
    assert f["vsc_off"] == pytest.approx(0.0)
    assert f["ivcc_ma_off"] == pytest.approx(7.7)
    assert blocks.judge("biasgen_tb", f) == []


@pytest.mark.parametrize("code0, stress", [(1.55, 1.0), (1.0, 1.55)])
def test_biasgen_shunt_worst_either_order(tmp_path, code0, stress):
    f = blocks.biasgen_tb(biasgen_folder(tmp_path, qz_code0=code0, qz_stress=stress))
    assert f["vce_qz_max"] == pytest.approx(1.55)
    assert f["vce_qz_min"] == pytest.approx(min(code0, stress, 1.0))
    assert "vce_qz_max" in [m[0] for m in blocks.judge("biasgen_tb", f)]


def test_biasgen_shunt_starved_stops_it(tmp_path):
    folder = biasgen_folder(tmp_path)
    write_op(folder / "biasgen_tb.code15.raw", biasgen_point(**{"i(vcp)": -4.6e-3, blocks.QZ_IC: 2e-5}))
    f = blocks.biasgen_tb(folder)
    assert [m[0] for m in blocks.judge("biasgen_tb", f)] == ["iqz_ma_c15"]


def test_biasgen_lv_worst_either_order(tmp_path):
    f = blocks.biasgen_tb(biasgen_folder(tmp_path, lv_code15=1.35, lv_stress=1.28))
    assert f["lv_max_v"] == pytest.approx(1.35)
    assert [m[0] for m in blocks.judge("biasgen_tb", f)] == ["lv_max_v"]


def test_biasgen_missing_point_fails(tmp_path):
    folder = biasgen_folder(tmp_path)
    (folder / "biasgen_tb.off.raw").unlink()
    with pytest.raises(raw.RawError):
        blocks.biasgen_tb(folder)


def test_biasgen_two_point_vector_fails(tmp_path):
    folder = biasgen_folder(tmp_path)
    write_raw(folder / "biasgen_tb.stress.raw", {k: [v, v] for k, v in biasgen_point().items()})
    with pytest.raises(blocks.BlockError):
        blocks.biasgen_tb(folder)


# ---- ifbuf_off_tb

OFF_OP = {"v(qp)": 1e-9, "v(qn)": 1e-9, "v(ifp)": 1e-5, "v(ifn)": 1e-5, "v(xbuf.cfp)": 0.12, "v(xbuf.cfn)": 0.11,
          "v(xbuf.gp)": 0.0, "v(xbuf.gn)": 0.0, "i(vccg)": -6e-11, "i(vbuf)": 0.0}


def off_folder(tmp_path, stop=2e-6, icc=-6e-11, gate=0.0, cf=0.12):
    write_op(tmp_path / "ifbuf_off_tb.op.raw", OFF_OP)
    time = np.linspace(0, stop, 201)
    ramp = np.clip(time / 1e-7, 0, 1)  # a start-up move inside the first microsecond, outside the window
    tran = {"time": time, "v(qp)": 0 * time, "v(qn)": 0 * time, "v(ifp)": 1e-5 + 0 * time, "v(ifn)": 1e-5 + 0 * time,
            "v(xbuf.cfp)": cf + 0.5 * (1 - ramp), "v(xbuf.cfn)": 0.11 + 0 * time, "v(xbuf.gp)": gate + 2 * (1 - ramp),
            "v(xbuf.gn)": 0 * time, "i(vccg)": icc + 0 * time}
    write_raw(tmp_path / "ifbuf_off_tb.tran.raw", tran, "time")
    return tmp_path


def test_off_known_values(tmp_path):
    f = blocks.ifbuf_off_tb(off_folder(tmp_path))
    assert f["ivccg_na"] == pytest.approx(0.06)
    assert f["ivccg_na_op"] == pytest.approx(0.06)
    assert f["follower_vce_max_v"] == pytest.approx(0.12 - 1e-5)
    assert f["follower_vce_max_v_op"] == pytest.approx(0.12 - 1e-5)
    assert f["gate_max_v"] == pytest.approx(0.0, abs=1e-12)
    assert blocks.judge("ifbuf_off_tb", f) == []


def test_off_live_string_stops_it(tmp_path):
    f = blocks.ifbuf_off_tb(off_folder(tmp_path, icc=-150e-6, gate=1.5, cf=1.6))
    assert [m[0] for m in blocks.judge("ifbuf_off_tb", f)] == ["ivccg_na", "follower_vce_max_v", "gate_max_v"]


def test_off_short_run_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.ifbuf_off_tb(off_folder(tmp_path, stop=1.5e-6))


# ---- pass conditions, the figures file and the table

def test_judge_bounds_and_missing():
    values = {"iq_l_ma": 4.0, "vce_qgm_l_v": 0.29, "vce_qc_l_v": 1.51, "vce_qs_l_v": 0.6, "gm_l_ms": 11.0}
    assert [m[0] for m in blocks.judge("gm_tb", values)] == ["vce_qgm_l_v", "vce_qc_l_v"]
    values["gm_l_ms"] = 10.5  # enough for the gain row with RL 280 ohm, not with 220 ohm
    assert "gm_l_ms" in [m[0] for m in blocks.judge("gm_tb", values)]
    values["gm_l_ms"] = float("nan")
    assert "gm_l_ms" in [m[0] for m in blocks.judge("gm_tb", values)]
    with pytest.raises(blocks.BlockError):
        blocks.judge("gm_tb", {"iq_l_ma": 4.0})


def test_main_prints_figures_and_reading(tmp_path, capsys):
    assert blocks.main(["gm_tb", "--dir", str(gm_folder(tmp_path, gm_l=0.005))]) == 0
    out = capsys.readouterr().out
    assert "gm_l_ms = 5\n" in out
    assert "works = 0\n" in out
    assert out.count("stops: ") == 1
    (tmp_path / "figures.txt").write_text(out)
    values, stops = blocks.read_figures(tmp_path / "figures.txt")
    assert values["gm_l_ms"] == 5.0 and stops[0].startswith("gm_l_ms = 5")


def test_main_without_raw_fails(tmp_path, capsys):
    assert blocks.main(["quad_tb", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("Error: quad_tb:")


@pytest.mark.parametrize("text", ["a = 1\nworks = 1\nnot a figure\n", "a = 1\n", "works = 1\nstops: a = 2\n",
                                  "Error: gm_tb: no vector\n", "a = one\nworks = 1\n"])
def test_read_figures_refuses(tmp_path, text):
    (tmp_path / "figures.txt").write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.read_figures(tmp_path / "figures.txt")


def test_table_rows_and_missing_run(tmp_path, capsys):
    works = tmp_path / "gm_tb.tt"
    works.mkdir()
    (works / "figures.txt").write_text("iq_l_ma = 4\ngm_l_ms = 15.9\nworks = 1\n")
    stops = tmp_path / "gm_tb.slow_cold"
    stops.mkdir()
    (stops / "figures.txt").write_text("iq_l_ma = 3.1\ngm_l_ms = 14\nworks = 0\n"
                                       "stops: iq_l_ma = 3.1, bar 3.6 to 4.4 (core current 4.0 mA +-10%)\n")
    text, unread = blocks.table(tmp_path, ["gm_tb"], ["tt", "slow_cold", "fast_hot"])
    rows = text.splitlines()[2:]
    assert "| tt | iq_l_ma 4, gm_l_ms 15.9 | works |" in rows[0]
    assert "stops working: iq_l_ma = 3.1" in rows[1]
    assert "no reading" in rows[2] and unread == 1
    out = tmp_path / "crossings.md"
    assert blocks.main(["table", "--root", str(tmp_path), "--benches", "gm_tb", "--corners", "tt", "slow_cold",
                        "--out", str(out)]) == 0
    assert out.read_text().count("\n") == 4
    assert blocks.main(["table", "--root", str(tmp_path), "--benches", "gm_tb", "--corners", "fast_hot"]) == 1
