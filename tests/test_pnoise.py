"""Known answers for the phase-noise estimate's conversions (loutick/pnoise.py)."""
import math

import numpy as np
import pytest

from loutick import pnoise, spice


# -- L(fm) from a frequency-noise density -----------------------------------------------------------

def test_l_of_a_known_frequency_noise():
    # S_f = 2 Hz^2/Hz at 100 kHz: L = 2 / (2 * 1e10) = 1e-10, -100 dBc/Hz
    assert pnoise.l_dbc(2.0, 1e5) == pytest.approx(-100.0, abs=1e-9)


def test_white_fm_falls_20_db_a_decade():
    l = pnoise.l_dbc(np.array([3.0, 3.0, 3.0]), np.array([1e4, 1e5, 1e6]))
    assert np.diff(l) == pytest.approx([-20.0, -20.0], abs=1e-9)


def test_twice_the_frequency_noise_is_3_db_more():
    assert pnoise.l_dbc(4e3, 1e5) - pnoise.l_dbc(2e3, 1e5) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert pnoise.l_dbc(1e3, 1e5) - pnoise.l_dbc(2e3, 1e5) == pytest.approx(-3.0103, abs=1e-4)


def test_power_sum_of_parts():
    assert pnoise.db_sum(-100.0, -100.0) == pytest.approx(-96.9897, abs=1e-4)
    assert pnoise.db_sum(-90.0, -110.0) == pytest.approx(-89.9568, abs=1e-4)


@pytest.mark.parametrize("s_f, fm", [(0.0, 1e5), (-1.0, 1e5), (1.0, 0.0), (float("nan"), 1e5),
                                     ("x", 1e5), ([], 1e5)])
def test_l_refuses_what_is_not_a_density(s_f, fm):
    with pytest.raises(pnoise.PnoiseError):
        pnoise.l_dbc(s_f, fm)


# -- the ISF's rms and dc ---------------------------------------------------------------------------

def _sinusoid(phases, dc=0.3, amp=1.2, theta=0.4):
    return dc + amp * np.cos(2 * np.pi * np.asarray(phases) + theta)


def test_rms_and_dc_of_a_known_sinusoid():
    ph = np.arange(8) / 8
    rms, dc = pnoise.isf_stats(ph, _sinusoid(ph))
    assert dc == pytest.approx(0.3, abs=1e-12)
    assert rms == pytest.approx(math.sqrt(0.3 ** 2 + 1.2 ** 2 / 2), abs=1e-12)     # 0.9


def test_rms_and_dc_do_not_depend_on_the_samples_order_or_wrap():
    ph = (np.arange(12) + 0.5) / 12
    g = _sinusoid(ph, dc=-1.1, amp=2.0)
    k = np.array([5, 0, 11, 3, 8, 1, 10, 2, 7, 4, 9, 6])
    a = pnoise.isf_stats(ph, g)
    b = pnoise.isf_stats(ph[k] + 3.0, g[k])          # shuffled, and phases given past one cycle
    assert a == pytest.approx(b, abs=1e-12)
    assert a[1] == pytest.approx(-1.1, abs=1e-12)
    assert a[0] == pytest.approx(math.sqrt(1.1 ** 2 + 2.0), abs=1e-12)


def test_a_negative_isf_keeps_its_dc_sign():
    ph = np.arange(8) / 8
    assert pnoise.isf_stats(ph, -np.ones(8)) == pytest.approx((1.0, -1.0))


@pytest.mark.parametrize("phases, gamma", [
    (np.arange(3) / 3, np.ones(3)),                           # fewer than 4 a period
    (np.array([0, 0.25, 0.25, 0.75]), np.ones(4)),            # a repeated phase
    (np.array([0, 0.1, 0.2, 0.3, 0.4, 0.5]), np.ones(6)),      # half the period not sampled
    (np.arange(8) / 8, np.ones(7)),                           # lengths differ
    (np.arange(8) / 8, np.r_[np.ones(7), np.nan]),           # a NaN
])
def test_isf_stats_refuses_a_bad_sampling(phases, gamma):
    with pytest.raises(pnoise.PnoiseError):
        pnoise.isf_stats(phases, gamma)


def test_phase_weights_are_the_shares_of_the_period():
    w = pnoise.phase_weights([0.0, 0.25, 0.5, 0.7])
    # gaps 0.25 0.25 0.2 0.3: each sample takes half of each neighbouring gap
    assert w == pytest.approx([0.275, 0.25, 0.225, 0.25])
    assert w.sum() == pytest.approx(1.0)


# -- charge to phase ----------------------------------------------------------------------------------

def test_a_later_edge_is_a_phase_lag_of_2pi_dt_over_t():
    # 1 ns later in a 250 ns period: -2 pi / 250 rad
    assert pnoise.charge_to_phase(1e-9, 250e-9) == pytest.approx(-2 * math.pi / 250, rel=1e-12)
    assert pnoise.charge_to_phase(-0.5e-9, 250e-9) == pytest.approx(math.pi / 250, rel=1e-12)
    # the same time step in a period twice as long is half the phase
    assert pnoise.charge_to_phase(1e-9, 500e-9) == pytest.approx(-math.pi / 250, rel=1e-12)


@pytest.mark.parametrize("period", [0.0, -250e-9, float("nan")])
def test_charge_to_phase_needs_a_period(period):
    with pytest.raises(pnoise.PnoiseError):
        pnoise.charge_to_phase(1e-9, period)


def _edges(period, n, t0=0.0):
    return t0 + period * np.arange(n)


def _charged(ref, t_inj, steps, kick=0.2e-9):
    """Edges of a charged run: each step added to the edges after its charge, and the first edge after
    each charge disturbed by `kick` more (a disturbance that dies before the window opens)."""
    pert = ref.copy()
    for ti, s in zip(t_inj, steps):
        pert[ref > ti] += s
        pert[np.searchsorted(ref, ti)] += kick
    return pert


def test_edge_shift_steps_recovers_known_steps_and_their_signs():
    T = 250e-9
    rises = 1e-6 + _edges(T, 40, t0=-2 * T)
    falls = rises + 0.4 * T
    t_inj = np.array([2.1, 4.3, 6.5, 8.7]) * T + 1e-6          # charges between edges
    steps = np.array([1.2e-9, -0.3e-9, 0.0, 0.45e-9])
    end = t_inj[-1] + 2.2 * T
    got, spread, floor = pnoise.edge_shift_steps(rises, _charged(rises, t_inj, steps), t_inj, T, end, settle=1.0)
    assert got == pytest.approx(steps, abs=1e-15)
    assert spread == pytest.approx(0.0, abs=1e-15)
    assert floor == pytest.approx(0.0, abs=1e-15)
    # the first charge delays the edges: a phase lag
    assert pnoise.charge_to_phase(got[0], T) < 0
    # both kinds of edge together
    got2, _, _ = pnoise.edge_shift_steps([rises, falls], [_charged(rises, t_inj, steps), _charged(falls, t_inj, steps)],
                                         t_inj, T, end, settle=1.0)
    assert got2 == pytest.approx(steps, abs=1e-15)
    # a window that opened too early would take the disturbed edge in
    got3, spread3, _ = pnoise.edge_shift_steps(rises, _charged(rises, t_inj, steps), t_inj, T, end, settle=0.0)
    assert spread3 == pytest.approx(0.2e-9, abs=1e-15)
    assert not np.allclose(got3, steps, atol=1e-12)


def test_edge_shift_steps_fails_on_a_lost_edge():
    T = 250e-9
    ref = _edges(T, 30)
    t_inj = np.array([5.5, 8.5, 11.5, 14.5]) * T
    pert = np.delete(ref, 10)                       # an edge missing in the charged run
    with pytest.raises(pnoise.PnoiseError, match="period/8"):
        pnoise.edge_shift_steps(ref, pert, t_inj, T, 17 * T)


def test_edge_shift_steps_fails_on_an_empty_window():
    T = 250e-9
    ref = _edges(T, 30)
    t_inj = np.array([5.5, 6.2, 9.5, 12.5]) * T      # the second charge comes before any edge settles
    with pytest.raises(pnoise.PnoiseError, match="no edge"):
        pnoise.edge_shift_steps(ref, ref, t_inj, T, 15 * T)


def test_phase_of_and_schedule():
    T = 250e-9
    falls = _edges(T, 40, t0=1.9e-6)
    assert pnoise.phase_of([1.9e-6 + 0.25 * T, 1.9e-6 + 3.75 * T], falls) == pytest.approx([0.25, 0.75])
    t = pnoise.schedule(falls, 2.0e-6, 8, 2)
    centre = t + pnoise.INJ_EDGE + 0.5 * pnoise.INJ_TOP
    assert pnoise.phase_of(centre, falls) == pytest.approx((np.arange(8) + 0.5) / 8)
    assert np.all(np.diff(centre) >= 2 * T)
    with pytest.raises(pnoise.PnoiseError, match="falling edges"):
        pnoise.schedule(falls[:12], 2.0e-6, 8, 2)


def test_pulse_train_carries_the_charge():
    text = pnoise.pulse_train([1e-6, 2e-6], 0.25e-15)
    vals = [float(x) for x in text[len("pwl("):-1].split()]
    t, i = np.array(vals[0::2]), np.array(vals[1::2])
    assert np.all(np.diff(t) > 0)
    assert np.trapezoid(i, t) == pytest.approx(2 * 0.25e-15, rel=1e-6)


# -- densities through the ISF ------------------------------------------------------------------------

def test_ring_device_noise_of_a_constant_isf():
    # h constant: white S through h^2, flicker at fm through h^2 (all dc), none through the harmonics
    n = 8
    h, w = np.full(n, 2e13), np.full(n, 1 / n)
    white, flick = pnoise.ring_device_sf(h, np.ones(n), w, 1e-25, 1e-26, 5e-27, stages=3)
    assert white == pytest.approx(3 * 4e26 * 1e-25 / (4 * math.pi ** 2))
    assert flick == pytest.approx(3 * 4e26 * 1e-26 / (4 * math.pi ** 2))


def test_ring_device_noise_of_a_zero_mean_isf_has_no_upconverted_flicker():
    n = 16
    ph = np.arange(n) / n
    h = 1e13 * np.cos(2 * np.pi * ph)
    white, flick = pnoise.ring_device_sf(h, np.ones(n), pnoise.phase_weights(ph), 1e-25, 1e-24, 1e-26, stages=1)
    assert white == pytest.approx(0.5e26 * 1e-25 / (4 * math.pi ** 2))
    assert flick == pytest.approx(0.5e26 * 1e-26 / (4 * math.pi ** 2))    # the ring-frequency density only
    # a device that conducts half the period sees half the mean square
    alpha = (ph < 0.5).astype(float)
    white_half, _ = pnoise.ring_device_sf(h, alpha, pnoise.phase_weights(ph), 1e-25, 0, 0, stages=1)
    assert white_half == pytest.approx(white / 2)


def test_ring_device_noise_refuses_bad_weights():
    with pytest.raises(pnoise.PnoiseError):
        pnoise.ring_device_sf(np.ones(4), np.ones(4), np.full(4, 0.3), 1e-25, 0, 0)


def test_loglog_interpolation_of_a_power_law():
    f = np.array([1e4, 1e6])
    assert pnoise.interp_loglog(f, 1e-20 / f, 1e5) == pytest.approx(1e-25, rel=1e-12)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.interp_loglog(f, 1e-20 / f, 1e7)          # outside the sweep
    with pytest.raises(pnoise.PnoiseError):
        pnoise.interp_loglog(f, np.array([1e-24, 0.0]), 1e5)


# -- ngspice's noise tables ---------------------------------------------------------------------------

DEV = "onoise.m.xdut.xvtoi.xm1.msky130_fd_pr__nfet_01v8"
RES = "onoise_r.xdut.xvtoi.xr1.rbody"


def _table(path, rows, header=None):
    names = header or ["frequency", "frequency", "onoise_spectrum", DEV, DEV + ".id", DEV + ".1overf",
                       RES, RES + "_thermal", RES + "_1overf"]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(r) for r in rows) + "\n")
    return path


def test_noise_table_gives_device_totals_only(tmp_path):
    rows = [["1e3", "1e3", "5e-8", "3e-8", "2e-8", "2.2e-8", "4e-8", "4e-8", "0"],
            ["1e4", "1e4", "4e-8", "2e-8", "2e-8", "0", "3e-8", "3e-8", "0"]]
    f, tab = pnoise.read_noise_table(_table(tmp_path / "n.dat", rows))
    assert f == pytest.approx([1e3, 1e4])
    dev = pnoise.device_densities(tab)
    assert sorted(dev) == sorted([DEV, RES])
    assert dev[DEV] == pytest.approx([9e-16, 4e-16])
    assert pnoise.block_of(DEV) == ("xvtoi", "xm1")
    assert pnoise.block_of(RES) == ("xvtoi", "xr1")
    assert pnoise.block_of("onoise_r.rctl") == ("bench", "rctl")
    assert pnoise.iring_part("xvtoi", "xr7") == "vtoi_resistors"
    assert pnoise.iring_part("xvtoi", "xm1") == "vtoi_follower"
    assert pnoise.iring_part("xbias", "xmn0c") == "bias_iref_diode"
    assert pnoise.iring_part("xvtoi", "xmd") == "vtoi_mirrors"               # the 8-unit diode, one instance
    assert pnoise.iring_part("xvtoi", "xmdc") == "vtoi_mirrors"
    assert pnoise.iring_part("xvtoi", "xmkv") == "vtoi_other"
    assert pnoise.iring_part("xvtoi", "xmli") == "vtoi_limit"               # the limit's injection mirror
    assert pnoise.iring_part("xvtoi", "xrl01") == "vtoi_limit"              # and its replica string
    assert pnoise.iring_part("xring", "x12") is None


@pytest.mark.parametrize("rows, header", [
    ([["1e3", "1e3", "5e-8", "abc", "2e-8", "0", "1e-8", "1e-8", "0"]], None),     # not a number
    ([["1e3", "1e3", "5e-8", "3e-8"]], None),                                     # a short row
    ([["1e3", "5e-8"]], ["time", "onoise_spectrum"]),                             # not a noise table
    ([["1e3", "1e3", "5e-8"]], ["frequency", "frequency", "inoise_spectrum"]),     # no output density
])
def test_a_garbled_noise_table_fails(tmp_path, rows, header):
    with pytest.raises(spice.SimError):
        pnoise.read_noise_table(_table(tmp_path / "g.dat", rows, header))


def test_a_missing_noise_table_fails(tmp_path):
    with pytest.raises(spice.SimError, match="no noise table"):
        pnoise.read_noise_table(tmp_path / "none.dat")


def test_noise_runs_must_use_the_sparse_solver(tmp_path):
    ok = tmp_path / "ok.log"
    ok.write_text("Using SPARSE 1.3 as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n")
    pnoise.check_sparse(ok)
    klu = tmp_path / "klu.log"
    klu.write_text("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n")
    with pytest.raises(spice.SimError):
        pnoise.check_sparse(klu)
    none = tmp_path / "none.log"
    none.write_text("No. of Data Rows : 51\n")
    with pytest.raises(spice.SimError):
        pnoise.check_sparse(none)


# -- the bench's netlists ------------------------------------------------------------------------------

def test_bench_top_brings_out_vbn_vbp_and_ring():
    text = (spice.ROOT / "ip" / "loutick.spice").read_text()
    top = pnoise.bench_top(text)
    sub = [ln for ln in top.splitlines() if ln.lower().startswith(".subckt loutick")]
    assert sub == [".subckt loutick VDD VSS VCTRL RANGE1 RANGE0 EN IREF CLKOUT vbn vbp ring"]
    assert "VPRB vbn vbn_ring 0" in top
    with pytest.raises((pnoise.PnoiseError, RuntimeError)):
        pnoise.bench_top(text.replace("XRING", "XRNG"))


def test_dc_fixture_holds_dc_levels_and_the_noise_input():
    body = pnoise.dc_fixture(1.8, 0.8, 2)
    assert "VRG1 rg1_s 0 1.8" in body and "VRG0 rg0_s 0 0" in body
    assert "VCTL vctl_s 0 0.8 ac 1" in body
    assert "clkout vbn vbp ring loutick" in body
    assert "pwl" not in body.lower()


def test_node_capacitance_from_the_jump_across_each_pulse():
    # a ramp node; the charged run is the ramp shifted by 2 ns (earlier charges) plus 10 mV after the pulse
    t = np.linspace(0, 4e-6, 40001)
    v = 1.0 - 5e6 * (t % 200e-9)
    t_inj = np.array([1.00e-6, 2.05e-6, 3.1e-6])
    tp = t + 2e-9
    vp = np.interp(t, tp, v)
    w = 2 * pnoise.INJ_EDGE + pnoise.INJ_TOP
    for ti in t_inj:
        vp = vp + 0.010 * np.clip((t - ti) / w, 0, 1)
    assert pnoise.node_capacitance(t, v, t, vp, t_inj, 0.25e-15) == pytest.approx(25e-15, rel=1e-3)
    with pytest.raises(pnoise.PnoiseError, match="sign or node"):
        pnoise.node_capacitance(t, v, t, 2 * np.interp(t, tp, v) - vp, t_inj, 0.25e-15)


def test_silent_poly_resistors_fail_the_check():
    f = np.array([1e3, 1e5, 1e7])
    dev = {"onoise.m.xdut.xvtoi.xm1.msky130_fd_pr__nfet_01v8": np.full(3, 1e-14),
           "onoise_r.xdut.xvtoi.xr1.rbody": np.full(3, 1e-15),
           "onoise_r.xdut.xvtoi.xr2.rbody": np.full(3, 1e-15)}
    total = sum(dev.values())
    assert pnoise.check_resistor_noise(dev, total, f) == pytest.approx(2 / 12)
    dev["onoise_r.xdut.xvtoi.xr2.rbody"] = np.array([1e-15, 0.0, 1e-15])
    with pytest.raises(pnoise.PnoiseError, match="xr2"):
        pnoise.check_resistor_noise(dev, sum(dev.values()), f)
    del dev["onoise_r.xdut.xvtoi.xr1.rbody"], dev["onoise_r.xdut.xvtoi.xr2.rbody"]
    with pytest.raises(pnoise.PnoiseError, match="no poly resistor"):
        pnoise.check_resistor_noise(dev, sum(dev.values()), f)
