"""The sizing tables' pure parts: netlist pieces, reductions and read-outs (no ngspice)."""
import csv
import math
import re

import numpy as np
import pytest

from loutick import measure, tables


# -- netlist pieces -------------------------------------------------------------------------------

def test_mos_line_carries_junction_areas():
    assert tables.mos("xm1", "nfet", "d", "g", "s", "b", 1, 0.5) == (
        "xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    assert tables.mos("xp", "pfet", "o", "i", "h", "v", 0.42, 0.15) == (
        "xp o i h v sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
    with pytest.raises(ValueError):
        tables.mos("xq", "nfet_lvt", "d", "g", "s", "b", 1, 1)


def test_probe_names_the_device_inside_the_kit_subcircuit():
    assert tables.probe("XA1", "nfet", "gm") == "@m.xa1.msky130_fd_pr__nfet_01v8[gm]"
    assert tables.probe("xb", "pfet", "cgg") == "@m.xb.msky130_fd_pr__pfet_01v8[cgg]"


def _x_lines(lines):
    return [ln for ln in lines if ln.lower().startswith("x")]


def _check_devices(lines):
    xs = _x_lines(lines)
    assert xs
    for ln in xs:
        if "res_high_po" in ln:
            continue
        for key in ("ad=", "as=", "pd=", "ps="):
            assert key in ln, ln
        assert not re.search(r"\bm=", ln), ln
        w = float(re.search(r"\bw=([\d.]+)", ln).group(1))
        l = float(re.search(r"\bl=([\d.]+)", ln).group(1))
        assert l <= tables.LMAX_UM, ln
        assert f"ad={w * 0.29:.6g}" in ln and f"pd={2 * (w + 0.29):.6g}" in ln, ln


@pytest.mark.parametrize("dev", ["nfet", "pfet"])
def test_gmid_deck(dev):
    lines, control, vectors, names = tables.gmid_deck(dev)
    _check_devices(lines)
    assert [n[0] for n in names] == list(tables.GMID_L_UM)
    assert control == ["dc vgs 0 1.8 0.01"]
    # L = 32 um is a stack of two 16 um devices at each of three drain voltages
    stack = [ln for ln in _x_lines(lines) if ln.split()[0].startswith(("xa32", "xb32", "xc32"))]
    assert len(stack) == 6 and all(" l=16 " in ln for ln in stack)
    assert "i(vxa32)" in vectors and "i(vxc32)" in vectors
    assert tables.probe("xa16", dev, "cgg") in vectors
    assert len(set(vectors)) == len(vectors)
    src = [ln for ln in lines if ln.startswith("Vgs")][0]
    # the PMOS gate source is reversed so its gate goes below its source
    assert src == ("Vgs g 0 0" if dev == "nfet" else "Vgs 0 g 0")


def test_mismatch_deck_has_separate_pairs():
    lines, control, vectors, groups = tables.mismatch_deck("nfet", ((1, 1), (4, 4)), pairs=30)
    _check_devices(lines)
    assert len(_x_lines(lines)) == 2 * 2 * 30
    assert len({ln.split()[0] for ln in _x_lines(lines)}) == 120
    assert [g[0] for g in groups] == [(1, 1), (4, 4)]
    assert all(len(g[1]) == 30 for g in groups)
    assert control == ["dc vgs 0.8 1 0.1"]


def test_delay_deck():
    lines, control, vectors, cases = tables.delay_deck(1.8)
    _check_devices(lines)
    n = len(tables.DELAY_I_UA) * len(tables.DELAY_C_FF)
    assert len(cases) == n
    # per case: two diodes and two stages of four devices
    assert len(_x_lines(lines)) == n * 10
    assert len(vectors) == 3 * n
    # the measured stage (b) sits on its own supply source, the driver (a) on vdd
    assert "xhb0 hb0 bp0 s0 s0 " in "\n".join(lines)
    assert "xha0 ha0 bp0 vdd vdd " in "\n".join(lines)
    assert "Vs0 s0 0 1.8" in lines
    # head and tail diodes each take the case's current
    assert "Ibn0 vdd bn0 0.1u" in lines and "Ibp0 bp0 0 0.1u" in lines


# -- reductions -----------------------------------------------------------------------------------

def test_vt_constant_current_is_exact_on_an_exponential():
    vgs = np.arange(0, 1.8001, 0.01)
    i_d = 1e-7 * np.exp((vgs - 0.5) / 0.04)          # 100 nA at 0.5 V
    assert tables.vt_constant_current(vgs, i_d, 1, 1) == pytest.approx(0.5, abs=1e-9)
    # W/L = 1/16: 6.25 nA, 0.04*ln(16) below
    assert tables.vt_constant_current(vgs, i_d, 1, 16) == pytest.approx(0.5 - 0.04 * math.log(16),
                                                                          abs=1e-9)
    with pytest.raises(ValueError, match="never crosses"):
        tables.vt_constant_current(vgs, i_d * 1e-20, 1, 1)


def test_gm_from_a_swept_current():
    vgs = np.arange(0, 0.5001, 0.01)
    i_d = 1e-9 * np.exp(vgs / 0.035)
    gm = tables.derivative_gm(vgs, i_d)
    assert gm / i_d == pytest.approx(np.full(vgs.size, 1 / 0.035), rel=1e-9)
    vq = np.arange(0.5, 1.5001, 0.01)
    iq = 1e-4 * (vq - 0.4) ** 2                      # square law: gm/ID = 2/(VGS - VT)
    gm = tables.derivative_gm(vq, iq)
    assert gm[50] / iq[50] == pytest.approx(2 / (vq[50] - 0.4), rel=1e-3)


def test_gm_over_id_floor():
    assert tables.gm_over_id(2e-6, 1e-7) == pytest.approx(20.0)
    assert math.isnan(tables.gm_over_id(1e-18, 1e-17))


def test_gmid_rows_single_and_stacked():
    dev = "nfet"
    vgs = np.arange(0, 0.5001, 0.01)
    i_d = 1e-9 * np.exp(vgs / 0.035)
    v = {tables.probe("xa1", dev, "id"): i_d, tables.probe("xa1", dev, "gm"): i_d / 0.035,
         tables.probe("xa1", dev, "gds"): i_d * 0.01, tables.probe("xa1", dev, "cgg"): 2e-15 + 0 * i_d,
         tables.probe("xa1", dev, "vth"): 0.6 + 0 * i_d,
         tables.probe("xb1", dev, "id"): 0.9 * i_d, tables.probe("xb1", dev, "gm"): 0.9 * i_d / 0.035,
         tables.probe("xb1", dev, "gds"): i_d * 0.02,
         # a stack drawn from a current source: ngspice's drain current is negative
         "i(vxa32)": -i_d / 32, "i(vxb32)": -0.9 * i_d / 32, "i(vxc32)": -1.001 * i_d / 32,
         tables.probe("xa32s0", dev, "cgg"): 16e-15 + 0 * i_d,
         tables.probe("xa32s1", dev, "cgg"): 17e-15 + 0 * i_d}
    rows = tables.gmid_rows(dev, vgs, v, [(1, "xa1", "xb1"), (32, "xa32", "xb32")])
    assert len(rows) == 2 * vgs.size
    one = [r for r in rows if r["l_um"] == 1]
    st = [r for r in rows if r["l_um"] == 32]
    assert one[10]["gm_id_per_v"] == pytest.approx(1 / 0.035)
    assert one[10]["vth_model_v"] == pytest.approx(0.6)
    assert one[10]["id_per_w_vds03_a_um"] == pytest.approx(0.9 * i_d[10])
    assert st[10]["id_per_w_a_um"] == pytest.approx(i_d[10] / 32)
    assert st[10]["gm_id_per_v"] == pytest.approx(1 / 0.035)
    assert st[10]["gds_s"] == pytest.approx(0.001 * i_d[10] / 32 / tables.DVDS_V)
    assert st[10]["cgg_f"] == pytest.approx(33e-15)
    assert math.isnan(st[10]["vth_model_v"])


def test_gmid_at_interpolates_on_log_current():
    rows = [{"l_um": 1, "id_per_w_a_um": x, "gm_id_per_v": g}
            for x, g in ((1e-9, 25.0), (1e-8, 20.0), (1e-7, 10.0))]
    assert tables.gmid_at(rows, 1, 1e-8) == pytest.approx(20.0)
    assert tables.gmid_at(rows, 1, math.sqrt(1e-8 * 1e-7)) == pytest.approx(15.0)
    with pytest.raises(ValueError, match="outside"):
        tables.gmid_at(rows, 1, 1e-6)
    with pytest.raises(ValueError, match="no table rows"):
        tables.gmid_at(rows, 2, 1e-8)


def test_pair_stats():
    s = tables.pair_stats(ida=[1.01e-6, 0.99e-6], idb=[0.99e-6, 1.01e-6],
                          vtha=[0.601, 0.599], vthb=[0.600, 0.600], w=1, l=4, gm_id=10.0)
    assert s["pairs"] == 2
    assert s["sigma_dvth_mv"] == pytest.approx(math.sqrt(2))
    assert s["avt_mv_um"] == pytest.approx(math.sqrt(2) * 2)
    assert s["sigma_did_pct"] == pytest.approx(2 * math.sqrt(2))
    assert s["avt_from_id_mv_um"] == pytest.approx(0.02 * math.sqrt(2) / 10 * 1e3 * 2)
    # PMOS values arrive negative: magnitudes are used
    p = tables.pair_stats([-1.01e-6, -0.99e-6], [-0.99e-6, -1.01e-6], [-0.601, -0.599],
                          [-0.600, -0.600], 1, 4)
    assert p["sigma_dvth_mv"] == pytest.approx(math.sqrt(2))
    with pytest.raises(ValueError):
        tables.pair_stats([1e-6], [1e-6], [0.6], [0.6], 1, 1)


def test_sheet_resistance():
    w = 0.35
    r = {l: 900 + 320 * l / w for l in (20, 100)}
    rsq, rhead = tables.sheet_resistance(w, 20, r[20], 100, r[100])
    assert (rsq, rhead) == (pytest.approx(320), pytest.approx(900))
    rsq, rhead = tables.sheet_resistance(w, 100, r[100], 20, r[20])   # lengths in the other order
    assert (rsq, rhead) == (pytest.approx(320), pytest.approx(900))
    with pytest.raises(ValueError):
        tables.sheet_resistance(w, 20, r[20], 20, r[20])


def test_pick_temp():
    temps = np.arange(-40, 106, 1.0) + 1e-9
    assert temps[tables.pick_temp(temps, 27)] == pytest.approx(27)
    assert temps[tables.pick_temp(temps, -40)] == pytest.approx(-40)
    with pytest.raises(ValueError):
        tables.pick_temp(temps, 27.5)


# -- edge figures ---------------------------------------------------------------------------------

T_R, T_F, T_S = 2e-6, 12e-6, 22e-6
VDD = 1.8


def _pwl(points, t):
    bt, bv = zip(*points)
    return np.interp(t, bt, bv)


def _stage(out_rise_mid=40e-9, out_rise_span=20e-9, bounce=False):
    t = np.unique(np.concatenate((np.linspace(0, T_S, 2201),
                                  T_R + np.arange(0, 100e-9, 0.1e-9),
                                  T_F + np.arange(0, 100e-9, 0.1e-9))))
    vin = _pwl([(0, VDD), (T_R + 9e-9, VDD), (T_R + 11e-9, 0), (T_F + 9e-9, 0), (T_F + 11e-9, VDD),
                (T_S, VDD)], t)
    a, b = T_R + out_rise_mid - out_rise_span / 2, T_R + out_rise_mid + out_rise_span / 2
    pts = [(0, 0), (a, 0), (b, VDD), (T_F + 20e-9, VDD), (T_F + 30e-9, 0), (T_S, 0)]
    if bounce:   # up past 50% at +11 ns, back to 30% by +14 ns, then the real edge
        pts = [(0, 0), (T_R + 10e-9, 0), (T_R + 12e-9, 1.2), (T_R + 14e-9, 0.54)] + pts[1:]
        pts[4] = (a, 0.54)
    vout = _pwl(pts, t)
    isup = _pwl([(0, -1e-9), (T_R + 30e-9, -1e-9), (T_R + 30.1e-9, -2e-6), (T_R + 50e-9, -2e-6),
                 (T_R + 50.1e-9, -1e-9), (T_F + 20e-9, -1e-9), (T_F + 20.1e-9, -0.5e-6),
                 (T_F + 30e-9, -0.5e-6), (T_F + 30.1e-9, -1e-9), (T_S, -1e-9)], t)
    return t, vin, vout, isup


def test_edge_figures_known_answer():
    t, vin, vout, isup = _stage()
    f = tables.edge_figures(t, vin, vout, isup, VDD, T_R, T_F, T_S)
    assert f["tp_rise_ns"] == pytest.approx(30.0, abs=1e-3)     # input 50% at +10, output at +40
    assert f["tp_fall_ns"] == pytest.approx(15.0, abs=1e-3)     # input at +10, output at +25
    assert f["t_rise_ns"] == pytest.approx(16.0, abs=1e-3)
    assert f["t_fall_ns"] == pytest.approx(8.0, abs=1e-3)
    # 2 uA for 20 ns and 0.5 uA for 10 ns, the 1 nA standing current taken off
    assert f["q_rise_fc"] == pytest.approx(40.0, abs=0.3)
    assert f["q_fall_fc"] == pytest.approx(5.0, abs=0.1)
    assert (f["cross_rise"], f["cross_fall"]) == (1, 1)


def test_edge_figures_slower_rise_is_longer():
    t, vin, vout, isup = _stage(out_rise_mid=70e-9)
    assert tables.edge_figures(t, vin, vout, isup, VDD, T_R, T_F, T_S)["tp_rise_ns"] == \
        pytest.approx(60.0, abs=1e-3)


def test_edge_figures_bounce_counts_and_takes_the_first_crossing():
    t, vin, vout, isup = _stage(bounce=True)
    f = tables.edge_figures(t, vin, vout, isup, VDD, T_R, T_F, T_S)
    assert f["cross_rise"] == 2
    assert f["tp_rise_ns"] == pytest.approx(1.5, abs=1e-3)      # input at +10 ns, first up at +11.5


def test_edge_figures_without_an_output_edge_raise():
    t, vin, vout, isup = _stage()
    with pytest.raises(measure.MeasureError):
        tables.edge_figures(t, vin, np.zeros_like(t), isup, VDD, T_R, T_F, T_S)


# -- files ----------------------------------------------------------------------------------------

def test_write_csv(tmp_path):
    p = tmp_path / "x.csv"
    tables.write_csv(p, [{"a": 1.23456789, "b": "nfet"}, {"a": 2.0, "b": "pfet"}])
    rows = list(csv.DictReader(open(p)))
    assert rows == [{"a": "1.23457", "b": "nfet"}, {"a": "2", "b": "pfet"}]
    with pytest.raises(ValueError):
        tables.write_csv(p, [])


def test_unknown_corner_stops_before_any_run(tmp_path):
    with pytest.raises(SystemExit):
        tables.main(["--corner", "typical", "--out", str(tmp_path)])
