"""Known answers for loutick's model (loutick/model.py) and the model bench's pure parts."""
import math

import numpy as np
import pytest

from loutick import blockruns, model, modelbench, trim

UNITS = {0: 8, 1: 12, 2: 18, 3: 27}        # vtoi's output units per code over its 8 diode units
V0, G, IFL, NUT = 0.45, 1.0e-6, 0.4e-9, 0.035


def sweep(v0=V0, g=G, units=UNITS, floor=IFL):
    """Synthetic vtoi: I1 = G nUt ln(1 + exp((V - V0)/nUt)), a line G (V - V0) well above V0;
    the current into VBN per code is w I1 + IFLOOR."""
    v = np.round(np.arange(0.0, 1.3 + 1e-9, 0.01), 6)
    i1 = g * NUT * np.log1p(np.exp((v - v0) / NUT))
    i1 = i1 - i1[0]
    return v, {c: units[c] / 8 * i1 + floor for c in units}


def ring(k=10.0, vdd0=1.8, s=0.0, i_lo=20e-9, i_hi=3e-6, n=12):
    """A ring with a constant K (MHz/uA): f_ck = K I."""
    i = np.geomspace(i_lo, i_hi, n)
    return model.Ring(i, k * i * 1e6, vdd0, s)


def make_model(**kw):
    v, cur = sweep(**kw)
    return model.Model(model.Vtoi(v, cur), ring())


# -- vtoi ------------------------------------------------------------------------------------------

def test_fit_recovers_a_known_intercept_and_slope():
    v, cur = sweep(v0=0.52, g=1.7e-6)
    vt = model.Vtoi(v, cur)
    assert vt.v0 == pytest.approx(0.52, abs=1e-4)
    assert vt.slope == pytest.approx(1.7e-6, rel=1e-4)
    assert vt.r_ohm == pytest.approx(1 / 1.7e-6, rel=1e-4)
    assert vt.ifloor == pytest.approx(IFL)


def test_fit_line_on_an_exact_line_and_its_window():
    v = np.linspace(0.0, 1.3, 131)
    i = 2e-6 * (v - 0.4)
    i[v < 0.8] = 123.0                      # outside the window: must not be read
    v0, g = model.fit_line(v, i, 0.8, 1.1)
    assert (v0, g) == (pytest.approx(0.4), pytest.approx(2e-6))


def test_weights_follow_the_unit_counts_and_the_code_bits():
    v, cur = sweep()
    vt = model.Vtoi(v, cur)
    assert vt.weights[0] == pytest.approx(1.0)
    assert vt.weights[1] == pytest.approx(1.5, rel=1e-9)      # RANGE0 high: 12 units
    assert vt.weights[2] == pytest.approx(2.25, rel=1e-9)     # RANGE1 high: 18 units
    assert vt.weights[3] == pytest.approx(3.375, rel=1e-9)
    assert vt.weights[1] < vt.weights[2]
    m = model.Model(vt, ring())
    assert m.f_mhz(0.8, 1) < m.f_mhz(0.8, 2)


def test_swapped_code_currents_give_swapped_weights():
    v, cur = sweep()
    cur[1], cur[2] = cur[2], cur[1]
    vt = model.Vtoi(v, cur)
    assert vt.weights[1] == pytest.approx(2.25) and vt.weights[2] == pytest.approx(1.5)


def test_iring_is_weight_times_i1_plus_floor():
    v, cur = sweep()
    vt = model.Vtoi(v, cur)
    for x in (0.6, 0.8, 1.05):
        k = int(round(x * 100))
        assert vt.i1(x) == pytest.approx(cur[0][k] - IFL, rel=1e-6)
        assert vt.iring(x, 3) == pytest.approx(3.375 * (cur[0][k] - IFL) + IFL, rel=1e-6)
    assert vt.iring(0.0, 2) == pytest.approx(IFL)


def test_vtoi_rejects_garbled_or_missing_input():
    v, cur = sweep()
    with pytest.raises(model.ModelError):
        model.Vtoi(v[::-1], cur)                         # VCTRL not increasing
    bad = dict(cur)
    bad[2] = cur[2].copy()
    bad[2][50] = np.nan
    with pytest.raises(model.ModelError):
        model.Vtoi(v, bad)
    with pytest.raises(model.ModelError):
        model.Vtoi(v, {c: cur[c] for c in (1, 2, 3)})     # no code 00: no unit
    with pytest.raises(model.ModelError):
        model.Vtoi(v, {0: cur[0], 1: cur[1][:-1]})        # a short sweep
    with pytest.raises(model.ModelError):
        model.Vtoi(v, {0: cur[0], 5: cur[1]})             # no such code
    vt = model.Vtoi(v, cur)
    with pytest.raises(model.ModelError):
        vt.i1(1.5)                                        # outside the sweep


# -- ring and the divide ----------------------------------------------------------------------------

def test_clkout_is_half_the_ring_frequency():
    m = make_model()
    i = m.iring(0.9, 2)
    assert m.ring.f_ck_mhz(i) == pytest.approx(10.0 * i * 1e6)
    assert m.f_mhz(0.9, 2) == pytest.approx(10.0 * i * 1e6 / 2)


def test_f_rises_with_vctrl_and_code():
    m = make_model()
    for code in model.CODES:
        f = [m.f_mhz(v, code) for v in np.arange(0.55, 1.1, 0.05)]
        assert all(b > a for a, b in zip(f, f[1:]))


def test_vctrl_for_inverts_the_model():
    m = make_model()
    for f in (1.0, 2.5, 4.0):
        v = m.vctrl_for(f, 2)
        assert m.f_mhz(v, 2) == pytest.approx(f, rel=1e-6)
    # with K = 10 MHz/uA and w = 2.25: 4 MHz needs 0.8 uA, I1 = 0.8u/2.25 -> V0 + I1/G on the line
    assert m.vctrl_for(4.0, 2) == pytest.approx(V0 + (0.8e-6 - IFL) / 2.25 / G, abs=1e-4)
    with pytest.raises(model.ModelError):
        m.vctrl_for(100.0, 2)


def test_small_current_term_and_supply_term_signs():
    i = np.geomspace(50e-9, 1e-6, 8)
    f = 10.0 * (i / 200e-9) ** -0.1 * i * 1e6        # K rises 10% per e-fold less current... (I^-0.1)
    r = model.Ring(i, f, 1.8, -0.2)
    assert r.small_term(200e-9) == pytest.approx(0.1, rel=1e-3)
    assert r.k_mhz_per_ua(200e-9) == pytest.approx(10.0, rel=1e-4)
    # s = -0.2 /V: 0.09 V up is 1.8% slower
    assert r.f_ck_mhz(200e-9, 1.89) == pytest.approx(r.f_ck_mhz(200e-9) * (1 - 0.018))
    with pytest.raises(model.ModelError):
        r.f_ck_mhz(10e-9)                              # under the runs: no extrapolation
    with pytest.raises(model.ModelError):
        r.f_ck_mhz(2e-6)


def test_supply_term_from_two_runs():
    r0 = ring(k=10.0)
    s = model.supply_term([(1.71, 400e-9, 4.1), (1.89, 400e-9, 3.92)], r0)
    assert s == pytest.approx((3.92 - 4.1) / (0.18 * 4.0))
    with pytest.raises(model.ModelError):
        model.supply_term([(1.71, 400e-9, 4.1), (1.89, 300e-9, 3.9)], r0)    # not one current
    with pytest.raises(model.ModelError):
        model.supply_term([(1.71, 400e-9, 4.1)], r0)


def test_ring_rejects_garbled_runs():
    with pytest.raises(model.ModelError):
        model.Ring([1e-7], [1.0], 1.8, 0.0)                       # one run
    with pytest.raises(model.ModelError):
        model.Ring([1e-7, 2e-7], [2.0, 1.0], 1.8, 0.0)            # f falls with I
    with pytest.raises(model.ModelError):
        model.Ring([1e-7, 2e-7], [1.0, float("nan")], 1.8, 0.0)
    with pytest.raises(model.ModelError):
        model.Ring([1e-7, -2e-7], [1.0, 2.0], 1.8, 0.0)


# -- err_pct, figures, trim --------------------------------------------------------------------------

def test_err_pct_takes_the_worst_in_either_order():
    assert model.err_pct([1.0, 2.0, 4.0], [1.0, 2.1, 4.0]) == pytest.approx(100 * 0.1 / 2.1)
    assert model.err_pct([1.02, 2.0], [1.0, 2.0]) == pytest.approx(2.0)
    assert model.err_pct([2.0, 1.02], [2.0, 1.0]) == pytest.approx(2.0)
    assert model.err_pct([0.98], [1.0]) == pytest.approx(2.0)    # a low model counts as a high one
    with pytest.raises(model.ModelError):
        model.err_pct([1.0], [0.0])                               # a stopped clock
    with pytest.raises(model.ModelError):
        model.err_pct([1.0, 2.0], [1.0])


def test_figures_carry_the_fit():
    fig = make_model().figures()
    assert fig["vtoi_v0_v"] == pytest.approx(V0, abs=1e-4)
    assert fig["vtoi_slope_ua_per_v"] == pytest.approx(1.0, rel=1e-4)
    assert fig["vtoi_r_kohm"] == pytest.approx(1000.0, rel=1e-4)
    assert fig["ifloor_na"] == pytest.approx(0.4)
    assert fig["w_01"] == pytest.approx(1.5)
    assert fig["ring_mhz_per_ua"] == pytest.approx(10.0)
    assert fig["ring_i_2mhz_na"] == pytest.approx(400.0, rel=1e-6)    # CK 4 MHz at 10 MHz/uA


def test_trim_rule_applied_to_the_model():
    m = make_model()
    code, res, bounds = m.trim()
    assert code == trim.choose_code({c: p for c, p in res.items() if p[1] is not None})
    f_hi, f_lo = res[code]
    assert f_hi >= trim.GUARD_HI_MHZ and f_lo <= trim.GUARD_LO_MHZ
    assert all(res[c][0] < trim.GUARD_HI_MHZ for c in res if c < code)


# -- noise ---------------------------------------------------------------------------------------------

def noise(**kw):
    base = dict(gamma_rms=0.3, gamma_dc=0.05, q_max_c=20e-15, s_dev_white_a2hz=1e-26,
                s_dev_flicker_a2=1e-22, s_iring_a2hz=4e-27, s_iring_ref_hz=1e5)
    base.update(kw)
    return model.Noise(**base)


def test_noise_fields_start_empty_and_must_be_filled():
    with pytest.raises(model.ModelError, match="gamma_rms"):
        model.Noise().l_dbchz(1e5, 4e6, 1e13)


def test_iring_noise_is_narrow_band_fm():
    n = noise(gamma_rms=0.0, gamma_dc=0.0)
    dfdi = 5e12                          # Hz/A
    want = 10 * math.log10(dfdi ** 2 * 4e-27 / (2 * 1e5 ** 2))
    assert n.l_dbchz(1e5, 4e6, dfdi) == pytest.approx(want)
    # white FM: -20 dB a decade; twice S_I: +3 dB
    assert n.l_dbchz(1e6, 4e6, dfdi) == pytest.approx(want - 20)
    assert noise(gamma_rms=0.0, gamma_dc=0.0, s_iring_a2hz=8e-27).l_dbchz(1e5, 4e6, dfdi) == \
        pytest.approx(want + 10 * math.log10(2))


def test_ring_device_noise_through_the_isf_and_the_divide():
    n = noise(gamma_dc=0.0, s_iring_a2hz=0.0)
    want_ck = 3 * 0.3 ** 2 * 1e-26 / (8 * math.pi ** 2 * (20e-15) ** 2 * 1e5 ** 2)
    assert n.l_dbchz(1e5, 4e6, 0.0) == pytest.approx(10 * math.log10(want_ck / 4))   # CLKOUT: -6 dB


# -- the bench's pure parts ----------------------------------------------------------------------------

def test_dc_range_puts_range0_high_for_code_01():
    body = blockruns.dc_fixture(1.8, 0.7, 1)
    lines = {ln.split()[0]: ln for ln in body.splitlines() if ln.split()}
    assert float(lines["VRG1"].split()[-1]) == 0.0 and float(lines["VRG0"].split()[-1]) == 1.8
    assert "pwl" not in body
    clock = blockruns.clock_fixture(1.8, 0.7, 2)
    lines = {ln.split()[0]: ln for ln in clock.splitlines() if ln.split()}
    assert float(lines["VRG1"].split()[-1]) == 1.8 and float(lines["VRG0"].split()[-1]) == 0.0
    assert "pwl" in lines["VEN"]


def test_dc_range_fails_when_the_fixture_does_not_hold_the_code():
    with pytest.raises(Exception, match="DC level"):
        blockruns.dc_range("VRG1 rg1_s 0 0\nVRG0 rg0_s 0 0\n", 1.8, 2)
    with pytest.raises(Exception, match="DC level"):
        blockruns.dc_range("VRG1 rg1_s 0 pwl(0 0 10n 0 12n 1.8)\nVRG0 rg0_s 0 0\n", 1.8, 2)


def test_clock_window_scales_with_frequency():
    t0, t1 = modelbench.clock_window(1.0)
    assert t0 == pytest.approx(0.5e-6 + 7e-6) and t1 - t0 == pytest.approx(3e-6)
    t0, t1 = modelbench.clock_window(2.0)
    assert t0 == pytest.approx(0.5e-6 + 3.5e-6) and t1 - t0 == pytest.approx(1.5e-6)
    t0, t1 = modelbench.clock_window(4.0)
    assert t0 == pytest.approx(0.5e-6 + 2.0e-6) and t1 - t0 == pytest.approx(1.2e-6)
    with pytest.raises(ValueError):
        modelbench.clock_window(0.0)


def square(f_mhz, t1, vdd=1.8, dt=2e-9):
    t = np.arange(0.0, t1, dt)
    return t, np.where(np.mod(t * f_mhz * 1e6, 1.0) < 0.5, vdd, 0.0)


def test_ring_point_reads_ck_and_checks_the_divide():
    t, ck = square(4.0, 4e-6)
    _, clk = square(2.0, 4e-6)
    w = {"v(ck)": ck, "v(clkout)": clk, "v(vdd)": np.full(t.size, 1.8), "i(vprb)": np.full(t.size, 4e-7)}
    p = blockruns.read_ring_point(t, w, 4e-7, 1.8, (1e-6, 3.9e-6))
    assert p.f_ck_mhz == pytest.approx(4.0, rel=1e-3) and p.f_clk_mhz == pytest.approx(2.0, rel=1e-3)
    bad = dict(w, **{"v(clkout)": ck})                               # CLKOUT not divided
    with pytest.raises(ValueError, match="not half"):
        blockruns.read_ring_point(t, bad, 4e-7, 1.8, (1e-6, 3.9e-6))
    with pytest.raises(ValueError, match="supply"):
        blockruns.read_ring_point(t, w, 4e-7, 1.71, (1e-6, 3.9e-6))  # another run's supply
    with pytest.raises(ValueError, match="nA into VBN"):
        blockruns.read_ring_point(t, w, 3e-7, 1.8, (1e-6, 3.9e-6))   # another run's current
    with pytest.raises(ValueError, match="whole CK periods"):
        blockruns.read_ring_point(t, w, 4e-7, 1.8, (1e-6, 1.6e-6))   # too short a window


def test_ring_plan_windows_and_targets():
    plan = blockruns.ring_plan([400e-9], [4.0], 1.8)
    (i, vdd, tstop, (t0, t1)), = plan
    assert t0 == pytest.approx(0.5e-6 + 3 * 0.25e-6) and t1 == pytest.approx(t0 + 5 * 0.25e-6)
    assert tstop > t1
    plan, n_sup = modelbench.ring_plan(10.0, (1.6, 10.0), 4, 1.8)
    cur = [p[0] for p in plan[:-n_sup]]
    assert cur[0] == pytest.approx(160e-9) and cur[-1] == pytest.approx(1e-6)
    assert [p[1] for p in plan[-n_sup:]] == [1.71, 1.89]
    with pytest.raises(ValueError):
        blockruns.ring_plan([400e-9], [0.0], 1.8)


def test_extend_current_follows_the_log_log_line_at_either_end():
    pts = [blockruns.RingPoint(i, 1.8, 20.0 * (i * 1e6) ** 0.9, 0.0, 5, (0, 1)) for i in (100e-9, 200e-9, 400e-9)]
    # f = 20 I^0.9 (I in uA): 1.0 MHz at I = (1/20)^(1/0.9) uA, below the runs; 10 MHz above them
    assert modelbench.extend_current(pts, f_want=1.0) == pytest.approx((1 / 20) ** (1 / 0.9) * 1e-6, rel=1e-9)
    assert modelbench.extend_current(pts, f_want=10.0) == pytest.approx((10 / 20) ** (1 / 0.9) * 1e-6, rel=1e-9)
    assert modelbench.extend_current(pts, i_want=3e-7) == 3e-7


def test_a_late_start_is_read_after_it_settles_or_flagged():
    t, ck = square(4.0, 6e-6)
    _, clk = square(2.0, 6e-6)
    ck[t < 2.4e-6] = 0.0
    clk[t < 2.4e-6] = 0.0
    w = {"v(ck)": ck, "v(clkout)": clk, "v(vdd)": np.full(t.size, 1.8), "i(vprb)": np.full(t.size, 4e-7)}
    with pytest.raises(blockruns.LateStart):
        blockruns.read_ring_point(t, w, 4e-7, 1.8, (1.25e-6, 2.85e-6))
    p = blockruns.read_ring_point(t, w, 4e-7, 1.8, (1.25e-6, 5.9e-6))
    assert p.window[0] > 2.4e-6 + 3 * 0.25e-6 - 1e-9       # read from CK's third rise after its start
    assert p.f_ck_mhz == pytest.approx(4.0, rel=1e-3)


# -- a floor that yields to the current into VBN ---------------------------------------------------

def yielding_sweep(f0=15e-9, take=0.25, gain=1.2):
    """Synthetic vtoi and bias: IFLOOR = gain max(f0 - take I, 0), with I the whole current into VBN
    (ip/bias.spice's floor: a quarter of VBN's current taken out of it, the rest times 6/5). Each code's
    I solves I = w I1 + IFLOOR(I), in closed form on the floor's sloped part."""
    v, cur = sweep(floor=0.0)
    tot, flr = {}, {}
    for c, iring in cur.items():
        i = (iring + gain * f0) / (1 + gain * take)
        i = np.where(gain * (f0 - take * i) > 0, i, iring)
        tot[c], flr[c] = i, i - iring
    return v, tot, flr


def test_a_yielding_floor_keeps_the_unit_and_the_weights():
    v, tot, flr = yielding_sweep()
    vt = model.Vtoi(v, tot, i_floor=flr)
    assert vt.ifloor == pytest.approx(1.2 * 15e-9 / 1.3, rel=1e-9)        # VCTRL 0 V: I1 nil
    assert vt.weights[3] == pytest.approx(3.375, rel=1e-6)
    assert vt.weights[1] == pytest.approx(1.5, rel=1e-6)
    for code in (0, 1, 2, 3):
        for k in (0, 40, 55, 70, 100, 130):
            assert vt.iring(v[k], code) == pytest.approx(tot[code][k], rel=1e-6, abs=1e-13)


def test_a_yielding_floor_read_as_a_constant_misses():
    # the constant floor (the current at VCTRL 0 V) counted again where the floor has gone: the wrong answer
    v, tot, flr = yielding_sweep()
    const, probed = model.Vtoi(v, tot), model.Vtoi(v, tot, i_floor=flr)
    ks = range(45, 80)                                   # about 40 to 450 nA into VBN on code 01
    worst = max(abs(const.iring(v[k], 1) / tot[1][k] - 1) for k in ks)
    assert worst > 0.03
    # the floor is read against code 00's sweep points: linear between them, so near its kink (where it
    # has gone) the root is off by a fraction of a percent
    assert max(abs(probed.iring(v[k], 1) / tot[1][k] - 1) for k in ks) < 0.005


def test_floor_current_checks():
    v, tot, flr = yielding_sweep()
    with pytest.raises(model.ModelError):
        model.Vtoi(v, tot, i_floor={c: flr[c] for c in (1, 2, 3)})          # code 00's floor missing
    with pytest.raises(model.ModelError):
        model.Vtoi(v, tot, i_floor={**flr, 2: flr[2][:-1]})                  # a short floor sweep
    with pytest.raises(model.ModelError):
        model.Vtoi(v, tot, i_floor={**flr, 0: tot[0] * 2})                   # floor above the whole


def _pt(i_na, f, periods, vdd=1.71):
    return blockruns.RingPoint(i_a=i_na * 1e-9, vdd=vdd, f_ck_mhz=f, f_clk_mhz=f / 2, periods=periods,
                               window=(1e-6, 2e-6))


def test_distinct_currents_keeps_the_longer_of_two_near_runs_in_either_order():
    # make model-records at ff_hot_lowv: the pilot (27 periods) and a main run (9) 0.08% apart
    pilot, run = _pt(400.0, 6.7316, 27), _pt(400.3, 6.7089, 9)
    others = [_pt(169.0, 3.1986, 10), _pt(948.5, 14.1864, 8)]
    for order in ([pilot, run], [run, pilot]):
        kept, dropped = modelbench.distinct_currents(order + others)
        assert pilot in kept and run not in kept and dropped == [run]
        assert [p.i_a for p in kept] == sorted(p.i_a for p in kept)
        assert len(kept) == 3


def test_distinct_currents_keeps_runs_apart_in_current_or_at_another_supply():
    a, b = _pt(400.0, 6.73, 27), _pt(412.0, 6.93, 9)            # 3% apart: both stay
    c = _pt(400.0, 6.70, 9, vdd=1.89)                            # same current, other supply: stays
    kept, dropped = modelbench.distinct_currents([a, b, c])
    assert dropped == [] and len(kept) == 3


def test_the_fit_accepts_runs_once_near_duplicates_are_dropped():
    pts = [_pt(71.3, 1.5443, 11), _pt(169.0, 3.1986, 10), _pt(400.0, 6.7316, 27), _pt(400.3, 6.7089, 9),
           _pt(948.5, 14.1864, 8), _pt(2247.5, 31.3873, 8)]
    with pytest.raises(model.ModelError):
        model.Ring([p.i_a for p in pts], [p.f_ck_mhz for p in pts], 1.71, 0.0)
    kept, _ = modelbench.distinct_currents(pts)
    model.Ring([p.i_a for p in kept], [p.f_ck_mhz for p in kept], 1.71, 0.0)


def test_fit_keeps_the_supply_pair_when_its_main_run_lies_near_another():
    # ff_hot's supply is one of the supply runs' (1.89 V): that run is a main run, and here it lies 0.5%
    # from another main run with more periods, which K(I) keeps; the pair must still be found
    v, cur = sweep()
    sw = blockruns.VtoiSweep(vctrl=v, i_vbn=cur)
    main = [_pt(i, 10.0 * i * 1e-3, n, vdd=1.89) for i, n in
            ((100.0, 10), (200.0, 10), (398.0, 27), (800.0, 10), (1600.0, 10))]
    main.append(_pt(400.0, 3.975, 9, vdd=1.89))     # its reading under the 398 nA run's 3.98 MHz
    other = _pt(400.0, 10.0 * 400.0 * 1e-3 * 1.01, 9, vdd=1.71)
    m = modelbench.fit_model(sw, main + [other], 1.89)
    assert m.ring.supply_per_v != 0.0
