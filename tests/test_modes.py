"""Known-answer tests of the modes, lowend and power-up measurements (loutick.measure, loutick.benches)
on the waveforms that tests/cases/make_cases.py writes."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, post_figures
from loutick import benches, measure, spice
from loutick.measure import MeasureError

VDD = 1.8


def run_post(name, case, tmp_path, capsys, as_name):
    """Copy a case to a run folder under the name the deck writes, run the post, return its figures."""
    return post_figures(name, case, tmp_path, capsys, as_name, VDD)[0]


# -- measure: the new functions on small waveforms --------------------------------------------------

def _wave(levels, dt=1e-9):
    return np.arange(len(levels)) * dt, np.array(levels, dtype=float) * VDD


def test_low_pulses_whole_only_and_in_window():
    t, v = _wave([1] * 10 + [0] * 30 + [1] * 10 + [0] * 5 + [1] * 10 + [0] * 20)
    starts, widths = measure.low_pulses(t, v, VDD, 0, t[-1])
    assert widths == pytest.approx([30e-9, 5e-9], abs=1.5e-9)      # the last low is cut by the end
    starts, widths = measure.low_pulses(t, v, VDD, 45e-9, t[-1])
    assert widths == pytest.approx([5e-9], abs=1.5e-9)


def test_full_swing_rises_needs_both_levels():
    # a full rise, a rise to 85% only, a rise from 15% only, a full rise
    lv = [0, 1, 0, 0.85, 0, 0.15, 1, 0.15, 0, 1]
    t = np.arange(len(lv)) * 1e-6
    v = np.array(lv) * VDD
    assert measure.full_swing_rises(t, v, VDD, 0, t[-1]) == 3        # the rise from 0.15 counts: 0 before it
    v2 = np.array([0, 1, 0.15, 1, 0.15, 0.85, 0, 1]) * VDD
    t2 = np.arange(v2.size) * 1e-6
    assert measure.full_swing_rises(t2, v2, VDD, 0, t2[-1]) == 2
    assert measure.full_swing_rises(t2, np.zeros_like(t2), VDD, 0, t2[-1]) == 0
    with pytest.raises(MeasureError):
        measure.full_swing_rises(t2, v2, VDD, 0, t2[-1], lo=0.9, hi=0.1)


def test_divide_ratio_exact_and_stopped():
    t = np.arange(0, 2000) * 1e-9
    ck = (np.mod(t, 100e-9) < 50e-9) * VDD
    clk = (np.mod(t - 1e-9, 200e-9) < 100e-9) * VDD
    ratio, n = measure.divide_ratio(t, ck, clk, VDD, 0, t[-1])
    assert ratio == pytest.approx(2.0) and n == 9
    # divide by 3
    clk3 = (np.mod(t - 1e-9, 300e-9) < 150e-9) * VDD
    assert measure.divide_ratio(t, ck, clk3, VDD, 0, t[-1])[0] == pytest.approx(3.0)
    # CLKOUT stopped: the ratio is the CK rises in the window (19), both stopped: 0
    assert measure.divide_ratio(t, ck, np.zeros_like(t), VDD, 0, t[-1]) == (19.0, 0)
    assert measure.divide_ratio(t, np.zeros_like(t), np.zeros_like(t), VDD, 0, t[-1]) == (0.0, 0)


def test_period_stats_and_too_few_periods():
    rises = np.cumsum([100e-9, 100e-9, 110e-9, 90e-9, 100e-9])
    t = np.arange(0, 600) * 1e-9
    v = np.zeros_like(t)
    for r in rises:
        v[(t >= r) & (t < r + 40e-9)] = VDD
    mean, spread = measure.period_stats(t, v, VDD, 0, t[-1])
    assert mean == pytest.approx(100e-9, abs=1e-11)
    assert spread == pytest.approx(20.0, abs=0.2)
    with pytest.raises(MeasureError, match="fewer than 8"):
        measure.period_stats(t, v, VDD, 0, t[-1], min_periods=8)


@pytest.mark.parametrize("func", [
    lambda t, v: measure.low_pulses(t, v, VDD, 0, 1e-6),
    lambda t, v: measure.full_swing_rises(t, v, VDD, 0, 1e-6),
    lambda t, v: measure.divide_ratio(t, v, v, VDD, 0, 1e-6),
    lambda t, v: measure.period_stats(t, v, VDD, 0, 1e-6),
    lambda t, v: measure.restart_pulses(t, v, VDD, [0.1e-6], 1e-6),
])
@pytest.mark.parametrize("bad", ["nan", "lengths", "decreasing", "empty"])
def test_new_measures_reject_bad_input(func, bad):
    t = np.linspace(0, 1e-6, 11)
    v = np.linspace(0, VDD, 11)
    if bad == "nan":
        v[4] = np.nan
    elif bad == "lengths":
        v = v[:-1]
    elif bad == "decreasing":
        t = t[::-1]
    else:
        t, v = np.array([]), np.array([])
    with pytest.raises(MeasureError):
        func(t, v)


# -- enfall ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["enfall_short_mid.dat", "enfall_short_end.dat"])
def test_enfall_post_finds_the_short_pulse_and_the_runt_anywhere(case, tmp_path, capsys):
    figs = run_post("enfall-post", case, tmp_path, capsys, "enfall.dat")
    # CLKOUT 4 MHz; the short pulse is 12.5 ns: x f = 0.05; the runt is 0.5 V of 1.8 V
    assert figs["min_high_xf"] == pytest.approx(0.05, abs=1e-3)
    assert figs["after_max_pct"] == pytest.approx(100 * 0.5 / VDD, abs=0.1)


def test_enfall_offsets_match_the_deck():
    text = (CASES.parent.parent / "benches" / "enfall.sp").read_text()
    offs = []
    for line in text.splitlines():
        if line.upper().startswith("XC") and "encopy" in line:
            offs.append(float(line.split("d=")[1].rstrip("n")) * 1e-9)
    got = [benches.ENFALL_T0 + d for d in offs]
    assert len(got) == benches.ENFALL_COPIES
    assert got == pytest.approx(benches.enfall_offsets(), abs=1e-13)


def test_enfall_sweep_that_misses_the_decision_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="straddle"):
        run_post("enfall-post", "enfall_no_straddle.dat", tmp_path, capsys, "enfall.dat")


def test_enfall_garbled_or_missing_fails(tmp_path, capsys):
    with pytest.raises(spice.SimError):
        run_post("enfall-post", "wrong_columns.dat", tmp_path, capsys, "enfall.dat")
    with pytest.raises(spice.SimError, match="no data file"):
        benches.enfall_post(str(tmp_path / "nothing"), VDD)


# -- restart --------------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["restart_high_first.dat", "restart_low_first.dat"])
def test_restart_post_shortest_pulse_in_either_order(case, tmp_path, capsys):
    figs = run_post("modes_restart-post", case, tmp_path, capsys, "restart.dat")
    # 2 MHz: a 150 ns high pulse is 0.3, a 200 ns low pulse 0.4; the rests' own lows are not pulses
    assert figs["restart_min_xf"] == pytest.approx(0.30, abs=2e-3)


def test_restart_rest_that_did_not_park_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="did not park"):
        run_post("modes_restart-post", "restart_not_parked.dat", tmp_path, capsys, "restart.dat")


def test_restart_missing_rest_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="stops did not all come"):
        run_post("modes_restart-post", "restart_missing_rest.dat", tmp_path, capsys, "restart.dat")


def test_restart_pulses_leave_out_the_rest_but_keep_the_last_pulse():
    # rises every 500 ns from 100 ns, 250 ns high; EN low from 1.37 to 1.9 us: CLKOUT parks after its
    # fall at 1.35 us and restarts at 2.0 us
    rises = [0.1e-6, 0.6e-6, 1.1e-6, 2.0e-6, 2.5e-6]
    t = np.arange(0, 3000) * 1e-9
    v = np.zeros_like(t)
    for r in rises:
        v[(t >= r) & (t < r + 250e-9)] = VDD
    highs, lows = measure.restart_pulses(t, v, VDD, [0.05e-6, 1.9e-6], t[-1])
    assert highs == pytest.approx([250e-9] * 5, abs=1.5e-9)
    assert lows == pytest.approx([250e-9] * 3, abs=1.5e-9)          # the 650 ns rest is left out
    with pytest.raises(MeasureError, match="no CLKOUT rise"):
        measure.restart_pulses(t, np.zeros_like(t), VDD, [0.05e-6], t[-1])


# -- rails ----------------------------------------------------------------------------------------

RAILS_NAMES = benches.RAILS_VECTORS


def copy_rails(case_of_code, tmp_path, mid_of_code=("rails_mid_good",) * 4):
    """Copy four VDD case files (as rails<code>.dat) and four 1.1 V ones (as rails_mid<code>.dat)."""
    for code, case in enumerate(case_of_code):
        shutil.copy(CASES / f"{case}_c{code}.dat", tmp_path / f"rails{code}.dat")
    for code, case in enumerate(mid_of_code):
        shutil.copy(CASES / f"{case}_c{code}.dat", tmp_path / f"rails_mid{code}.dat")


def run_rails(case_of_code, tmp_path, capsys, mid_of_code=("rails_mid_good",) * 4):
    """Copy the case files and run the post: its figures and text."""
    copy_rails(case_of_code, tmp_path, mid_of_code)
    benches.POSTS["modes_rails-post"](str(tmp_path), VDD)
    out = capsys.readouterr().out
    return _figures(out), out


def _figures(out):
    figs = {}
    for line in out.splitlines():
        if " = " in line and ":" not in line:
            k, v = line.split(" = ")
            figs[k.strip()] = float(v)
    return figs


def _rails_runs(case_of_code):
    runs = []
    for code, case in enumerate(case_of_code):
        t, v = spice.read_dat(CASES / f"{case}_c{code}.dat", RAILS_NAMES)
        runs.append((t, v["v(clkout)"], v["v(xdut.ck)"]))
    return runs


def _ck_rises_in_window(code):
    """CK of the rails cases rises at 0.05 + 0.25j us (until 60 ns before the run's end)."""
    t0, t1 = benches.rails_window(code)
    r = 0.05e-6 + 0.25e-6 * np.arange(100)
    return int(np.count_nonzero((r >= t0) & (r <= t1) & (r < benches.RAILS_TSTOP[code] - 60e-9)))


@pytest.mark.parametrize("case, stopped", [("rails_odd1_stop3", 3), ("rails_stop0_odd3", 0)])
def test_rails_post_in_either_order(case, stopped, tmp_path, capsys):
    # the rails figures are printed; the stopped run then leaves f(VDD)/f(1.1 V) undefined: an error
    copy_rails([case] * 4, tmp_path)
    with pytest.raises(MeasureError, match=f"code {stopped:02b}, VCTRL at VDD: 0 whole CLKOUT period"):
        benches.POSTS["modes_rails-post"](str(tmp_path), VDD)
    figs = _figures(capsys.readouterr().out)
    assert "rails_fmax_ratio" not in figs
    assert figs["rails_f_min_mhz"] == 0.0                  # the stopped run
    assert figs["rails_swing_min_pct"] == pytest.approx(0.0)
    assert figs["rails_ratio_min"] == pytest.approx(2.0)
    # the stopped run: no whole period, so its ratio is the CK rises in its window (12 for code 11's
    # 1 to 4 us, 37 for code 00's 1 to 10.3 us); the odd run reads (2n + 1)/n, less
    n_ck = _ck_rises_in_window(stopped)
    assert n_ck == {3: 12, 0: 37}[stopped]
    assert figs["rails_ratio_max"] == pytest.approx(n_ck)
    assert figs["rails_edge_err"] == n_ck


def test_rails_post_all_dividing(tmp_path, capsys):
    figs, out = run_rails(["rails_good"] * 4, tmp_path, capsys)
    assert figs["rails_f_min_mhz"] == pytest.approx(2.0, rel=1e-6)      # CK 4 MHz over 2
    assert figs["rails_swing_min_pct"] == pytest.approx(100.0)
    assert figs["rails_ratio_min"] == pytest.approx(2.0) and figs["rails_ratio_max"] == pytest.approx(2.0)
    assert figs["rails_edge_err"] == 0
    # 2 MHz over code 11's 1 to 4 us is 5 whole periods: noted, not failed; code 00's 1 to 10.3 us 18
    assert "code 11 counted 5 whole periods, fewer than 20" in out
    assert "code 00 counted 18 whole periods" in out


def test_rails_edge_error_sees_one_missed_toggle():
    # the odd run (one CLKOUT period of 3 CK rises) at code 01, then at code 11; the others divide by 2
    for cases, odd in ((["rails_good", "rails_odd1_stop3", "rails_good", "rails_good"], 1),
                       (["rails_good", "rails_good", "rails_good", "rails_stop0_odd3"], 3)):
        rows, (fmin, swmin, rmin, rmax, emax) = benches.rails_figures(_rails_runs(cases), VDD)
        assert [r[4] for r in rows] == [1 if k == odd else 0 for k in range(4)] and emax == 1
        n = rows[odd][3]
        assert n >= 4 and rmax == pytest.approx((2 * n + 1) / n) and rmin == pytest.approx(2.0)


def test_rails_odd_run_reads_above_two():
    t, v = spice.read_dat(CASES / "rails_odd1_stop3_c1.dat", RAILS_NAMES)
    ratio, n = measure.divide_ratio(t, v["v(xdut.ck)"], v["v(clkout)"], VDD, *benches.rails_window(1))
    # code 01's window, 1 to 7.3 us: CLKOUT rises at 1.051 and 1.551 us, misses 2.051 us, then rises at
    # 2.301 us and every 0.5 us to 6.801 us: 11 whole periods over 5.75 us hold 23 CK rises
    assert n == 11 and ratio == pytest.approx(23 / 11)


def test_rails_run_with_another_code_fails(tmp_path, capsys):
    # every run's RANGE0 low: code 01 ran as code 00 (an alterparam that did not take)
    with pytest.raises(MeasureError, match="code 01: RANGE0"):
        run_rails(["rails_wrong_code"] * 4, tmp_path, capsys)


def test_rails_garbled_or_missing_fails(tmp_path, capsys):
    with pytest.raises(spice.SimError, match="not a number"):
        run_rails(["rails_good", "rails_good", "rails_garbled", "rails_good"], tmp_path, capsys)
    with pytest.raises(spice.SimError, match="no data file"):
        benches.modes_rails_post(str(tmp_path / "nothing"), VDD)
    with pytest.raises(MeasureError, match="four runs"):
        benches.rails_figures(_rails_runs(["rails_good"] * 4)[:3], VDD)


# -- rails: f(VDD) / f(1.1 V) (design review R26) -----------------------------------------------------

def test_rails_fmax_ratio_known_answer(tmp_path, capsys):
    # VDD runs at 2 MHz, 1.1 V runs at 1.6 MHz: 1.25 at every code
    figs, out = run_rails(["rails_good"] * 4, tmp_path, capsys)
    assert figs["rails_fmax_ratio"] == pytest.approx(1.25, rel=1e-6)
    assert figs["rails_f_min_mhz"] == pytest.approx(2.0, rel=1e-6)          # the VDD rows as before
    assert "code 11, from 2.5 us: 2.0000 MHz at VDD, 1.6000 MHz at 1.1 V, ratio 1.2500" in out


def test_rails_fmax_ratio_is_vdd_over_mid_not_its_inverse(tmp_path, capsys):
    # 1.1 V runs at 4 MHz, twice the VDD runs' 2 MHz: 0.5 (the inverse would read 2.0, a failing row)
    figs, _ = run_rails(["rails_good"] * 4, tmp_path, capsys, ("rails_mid_fast",) * 4)
    assert figs["rails_fmax_ratio"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("mid, worst", [("rails_mid_slow0", 2.0), ("rails_mid_slow3", 1.6)])
def test_rails_fmax_ratio_takes_the_worst_code_in_either_order(mid, worst, tmp_path, capsys):
    # slow0: code 00 at 1 MHz (2.0), the others 1.25; slow3: code 11 at 1.25 MHz (1.6), the others 1.25
    figs, _ = run_rails(["rails_good"] * 4, tmp_path, capsys, (mid,) * 4)
    assert figs["rails_fmax_ratio"] == pytest.approx(worst, rel=1e-6)
    mids = []
    for k in range(4):
        t, v = spice.read_dat(CASES / f"{mid}_c{k}.dat", benches.RAILS_MID_VECTORS)
        mids.append((t, v["v(clkout)"]))
    rows, w = benches.rails_fmax_ratios([(t, out) for t, out, _ in _rails_runs(["rails_good"] * 4)], mids, VDD)
    assert w == pytest.approx(worst, rel=1e-6)
    assert sorted(r[2] for r in rows)[:3] == pytest.approx([1.25] * 3, rel=1e-6)


def test_rails_fmax_ratio_stopped_mid_run_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="code 10, VCTRL at 1.1 V: 0 whole CLKOUT period"):
        run_rails(["rails_good"] * 4, tmp_path, capsys, ("rails_mid_stop2",) * 4)


def test_rails_mid_run_at_the_wrong_vctrl_fails(tmp_path, capsys):
    # every 1.1 V run's VCTRL at VDD: the alterparam did not take
    with pytest.raises(MeasureError, match="code 00: VCTRL is 1.8 to 1.8 V in the run read as 1.1 V"):
        run_rails(["rails_good"] * 4, tmp_path, capsys, ("rails_mid_at_vdd",) * 4)


def test_rails_mid_garbled_or_missing_fails(tmp_path, capsys):
    mids = ("rails_mid_good", "rails_mid_garbled", "rails_mid_good", "rails_mid_good")
    with pytest.raises(spice.SimError, match="not a number"):
        run_rails(["rails_good"] * 4, tmp_path, capsys, mids)
    copy_rails(["rails_good"] * 4, tmp_path)
    (tmp_path / "rails_mid3.dat").unlink()
    with pytest.raises(spice.SimError, match="no data file"):
        benches.modes_rails_post(str(tmp_path), VDD)
    with pytest.raises(MeasureError, match="four runs"):
        benches.rails_fmax_ratios([(np.zeros(2), np.zeros(2))] * 4, [(np.zeros(2), np.zeros(2))] * 3, VDD)


def _deck_trans(name):
    text = (CASES.parent.parent / "benches" / name).read_text()
    return [spice_number(ln.split()[2]) for ln in text.splitlines() if ln.startswith("tran ")]


def spice_number(word):
    scale = {"u": 1e-6, "n": 1e-9}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def test_rails_windows_match_the_deck_and_the_cases():
    assert _deck_trans("modes_rails.sp") == pytest.approx(list(benches.RAILS_TSTOP) + list(benches.RAILS_MID_TSTOP))
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    assert mod.RAILS_TSTOP == benches.RAILS_TSTOP
    assert mod.RAILS_MID_TSTOP == benches.RAILS_MID_TSTOP
    assert mod.RIPPLE_F == benches.RIPPLE_F and mod.RIPPLE_W == benches.RIPPLE_WINDOW


# -- ripple ---------------------------------------------------------------------------------------

def run_ripple(case, tmp_path, capsys, rp_case=None):
    """Copy a case's three runs (as ripple_lo/hi/rp.dat) and run the post; its figures."""
    for run in benches.RIPPLE_RUNS:
        src = f"{rp_case}_rp.dat" if (run == "rp" and rp_case) else f"{case}_{run}.dat"
        shutil.copy(CASES / src, tmp_path / f"ripple_{run}.dat")
    benches.POSTS["modes_ripple-post"](str(tmp_path), VDD)
    return _figures(capsys.readouterr().out)


def _ripple_waves(case):
    out = {}
    for run in benches.RIPPLE_RUNS:
        t, v = spice.read_dat(CASES / f"{case}_{run}.dat", benches.RIPPLE_VECTORS)
        out[run] = (t, v["v(clkout)"])
    return out


@pytest.mark.parametrize("case", ["ripple_sine", "ripple_sine_swapped"])
def test_ripple_post_sine_known_answer_either_static_order(case, tmp_path, capsys):
    figs = run_ripple(case, tmp_path, capsys)
    assert figs["static_pct"] == pytest.approx(100 * 10 / 495, abs=1e-3)
    # the fitted peak to peak, 15 ns of about 495 ns, whatever phases the periods met
    assert figs["ripple_spread_pct"] == pytest.approx(100 * 15 / 495, rel=0.01)
    assert figs["ripple_ratio"] == pytest.approx(1.5, rel=0.01)


@pytest.mark.parametrize("case", ["ripple_spike_first", "ripple_spike_last"])
def test_ripple_post_one_long_period_in_either_place(case, tmp_path, capsys):
    figs = run_ripple(case, tmp_path, capsys)
    # max - min: 12 ns over a mean a little above 495 ns; more than the sinusoid fitted to one spike
    assert figs["ripple_spread_pct"] == pytest.approx(100 * 12 / 495, rel=0.01)
    assert figs["ripple_ratio"] == pytest.approx(1.2, rel=0.01)


def test_ripple_at_a_harmonic_fails(tmp_path, capsys):
    # CLKOUT at twice the ripple's frequency meets it at two opposite phases: the spread cannot be had
    with pytest.raises(MeasureError, match="harmonic"):
        run_ripple("ripple_harmonic", tmp_path, capsys)


@pytest.mark.parametrize("case, run", [("ripple_static_supply", "rp"), ("ripple_hi_not_raised", "hi")])
def test_ripple_run_without_its_supply_fails(case, run, tmp_path, capsys):
    # a ripple run with a static VDD, or a hi run left at vdd - 30 mV (an alterparam that did not take)
    with pytest.raises(MeasureError, match=f"run {run}: VDD"):
        run_ripple(case, tmp_path, capsys)


def test_ripple_garbled_or_missing_fails(tmp_path, capsys):
    with pytest.raises(spice.SimError, match="not a number"):
        run_ripple("ripple_sine", tmp_path, capsys, rp_case="ripple_garbled")
    with pytest.raises(spice.SimError, match="no data file"):
        benches.modes_ripple_post(str(tmp_path / "nothing"), VDD)


def test_ripple_supply_reads_offset_and_amplitude():
    for run, mean, amp in (("lo", VDD - 0.03, 0.0), ("hi", VDD + 0.03, 0.0), ("rp", VDD, 0.03)):
        t, v = spice.read_dat(CASES / f"ripple_sine_{run}.dat", benches.RIPPLE_VECTORS)
        m, a = benches.ripple_check_supply(run, t, v["v(vdd)"], VDD, benches.RIPPLE_F)
        assert m == pytest.approx(mean, abs=1e-4) and a == pytest.approx(amp, abs=3e-4)


def test_ripple_static_is_a_magnitude_either_way_round():
    w = _ripple_waves("ripple_sine")
    a = benches.ripple_figures(w["lo"], w["hi"], w["rp"], benches.RIPPLE_F, VDD)
    b = benches.ripple_figures(w["hi"], w["lo"], w["rp"], benches.RIPPLE_F, VDD)
    assert a[0] == pytest.approx(b[0]) and a[2] == pytest.approx(b[2])


def test_ripple_fit_recovers_a_sinusoid_from_few_phases():
    starts = np.array([0.0, 0.1, 0.5, 0.62, 0.93]) / 1e6
    ph = 2 * np.pi * np.mod(starts * 1e6, 1.0)
    pers = 500e-9 + 4e-9 * np.cos(ph - 1.0)
    assert benches.ripple_fit_pp(starts, pers, 1e6) == pytest.approx(8e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        benches.ripple_fit_pp(starts[:3], pers[:3], 1e6)


def test_ripple_with_no_static_change_or_a_harmonic_fails():
    w = _ripple_waves("ripple_sine")
    with pytest.raises(MeasureError, match="no static"):
        benches.ripple_figures(w["lo"], w["lo"], w["rp"], benches.RIPPLE_F, VDD)
    # a clock at exactly the ripple's frequency, or twice it, meets it at one phase, or two opposite ones
    f_r = benches.RIPPLE_F
    with pytest.raises(MeasureError, match="harmonic"):
        benches.ripple_check_phases(np.arange(10) / f_r + 0.1e-6, f_r)
    with pytest.raises(MeasureError, match="harmonic"):
        benches.ripple_check_phases(np.arange(10) / (2 * f_r) + 0.1e-6, f_r)
    assert benches.ripple_check_phases(np.arange(10) / (2.6 * f_r), f_r) < 0.5


@pytest.mark.parametrize("f_clk_mhz", [1.46, 0.79, 3.42])
def test_ripple_frequency_meets_clkout_at_many_phases(f_clk_mhz):
    # CLKOUT at tt, ss_cold and ff_hot (signoff sim clock), 7% either way: the periods in the window
    # meet the ripple at phases no more than a quarter cycle apart
    for k in np.linspace(0.93, 1.07, 29):
        f = f_clk_mhz * 1e6 * k
        w = benches.RIPPLE_WINDOW
        starts = np.arange(np.ceil(w[0] * f), np.floor(w[1] * f)) / f
        assert benches.ripple_phase_gap(starts, benches.RIPPLE_F) < 0.26


def test_ripple_phase_gap():
    assert benches.ripple_phase_gap([0.0, 0.25, 0.5, 0.75], 1.0) == pytest.approx(0.25)
    assert benches.ripple_phase_gap([0.0, 1.0, 2.0], 1.0) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        benches.ripple_phase_gap([], 1.0)


def test_ripple_constants_match_the_deck():
    text = (CASES.parent.parent / "benches" / "modes_ripple.sp").read_text()
    line = [ln for ln in text.splitlines() if ln.startswith(".param ripa")][0]
    vals = dict(kv.split("=") for kv in line.split()[1:])
    assert float(vals["ripa"]) == benches.RIPPLE_A
    assert float(vals["ripf"]) == benches.RIPPLE_F
    assert _deck_trans("modes_ripple.sp") == pytest.approx([benches.RIPPLE_WINDOW[1]] * 3)
    assert "alterparam vofs=0.03" in text and "alterparam vamp=0.03" in text
    for run in benches.RIPPLE_RUNS:
        assert f"wrdata ripple_{run}.dat v(clkout) v(vdd)" in text


# -- lowend ---------------------------------------------------------------------------------------

def test_lowend_post_counts_only_full_swings(tmp_path, capsys):
    figs = run_post("lowend-post", "lowend.dat", tmp_path, capsys, "lowend.dat")
    assert figs["ck_toggles"] == 10
    assert figs["clk_toggles"] == 5


def test_lowend_short_data_fails(tmp_path, capsys):
    with pytest.raises((MeasureError, spice.SimError)):
        run_post("lowend-post", "lowend_short.dat", tmp_path, capsys, "lowend.dat")


# -- power-up -------------------------------------------------------------------------------------

def _powerup_wave(vdd, first_after_up):
    t_up = benches.PWRUP_RAMP * benches.V_UP / vdd
    t = np.arange(0, t_up + benches.T_JUDGE + benches.T_REF + 1e-6, 2e-9)
    v = np.zeros_like(t)
    v[(t > 2e-6) & (t < 2.3e-6)] = vdd                      # a pulse before VDD is up: not counted
    r = t_up + first_after_up
    while r < t[-1] - 1e-6:
        v[(t >= r) & (t < r + 0.5e-6)] = vdd
        r += 1e-6
    return t, v, t_up


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_powerup_counts_from_vdd_at_1v71(vdd):
    t, v, t_up = _powerup_wave(vdd, 0.7e-6)
    edge, settle = benches.powerup_figures(t, v, vdd)
    assert edge == pytest.approx(0.7, abs=5e-3)
    assert settle == pytest.approx(0.0, abs=0.5)
    assert t_up == pytest.approx(10e-6 * 1.71 / vdd)


def test_powerup_flat_fails_its_rows():
    t = np.arange(0, 40e-6, 10e-9)
    edge, settle = benches.powerup_figures(t, np.zeros_like(t), 1.8)
    assert edge > 1.0 and settle > 2.0


# -- the IRING probe's top cell -------------------------------------------------------------------

def test_probe_top_splits_only_the_ring_port():
    text = "* c\n.subckt loutick VDD\nXRING vbn enq ring vbp VDD VSS ring\nXSCHM ring vbp vbn ck VDD VSS schmitt\n.ends\n"
    out = benches.probe_top(text)
    assert "XRING vbn_ring enq ring vbp VDD VSS ring" in out
    assert "VPRB vbn vbn_ring 0" in out
    assert "XSCHM ring vbp vbn ck" in out
    with pytest.raises(RuntimeError):
        benches.probe_top(text.replace("XRING vbn", "XRING vbx"))
    with pytest.raises(RuntimeError):
        benches.probe_top(text.replace("XRING", "XRONG"))


def test_floor_probe_top_splits_the_ring_port_and_the_floor_lead():
    text = (Path(benches.__file__).resolve().parent.parent / "ip" / "loutick.spice").read_text()
    out = benches.floor_probe_top(text)
    assert "VPRB vbn vbn_ring 0" in out and "VPFL vbn_floor vbn 0" in out
    assert "XBIAS IREF vcasp vbn_floor VDD VSS bias" in out
    with pytest.raises(RuntimeError):
        benches.floor_probe_top(text.replace("XBIAS IREF vcasp vbn", "XBIAS IREF vcasp vbx"))


def test_budget_top_splits_each_blocks_supply():
    text = (Path(benches.__file__).resolve().parent.parent / "ip" / "loutick.spice").read_text()
    out = benches.budget_top(text)
    for block in benches.BUDGET_UA:
        assert f"VP{block.upper()} VDD vdd_{block} 0" in out
    assert "XSCHM ring vbp vbn ck vdd_schmitt VSS schmitt" in out
    with pytest.raises(RuntimeError):
        benches.budget_top(text.replace("XDIV2", "XDIVX"))           # a block missing
    with pytest.raises(RuntimeError):
        benches.budget_top(text.replace("ck VDD VSS schmitt", "ck vddx VSS schmitt"))


def test_powerup_and_iref_late_fixtures():
    up = benches.fixture_powerup(1.8, 0.7, 2)
    assert "VDDS vdds 0 pwl(0 0 1e-05 1.8)" in up
    assert "REN vdd en 1k" in up and "VEN" not in up                 # EN tied to VDD
    assert "IREF vdd iref pwl(0 0 1e-05 1u)" in up                    # IREF ramps with VDD
    assert "VRG1 rg1_s 0 pwl(0 0 1e-05 1.8)" in up and "VRG0 rg0_s 0 pwl(0 0 1e-05 0.0)" in up
    late = benches.fixture_iref_late(1.71, 0.7, 1)
    assert "VDDS vdds 0 1.71" in late and "REN vdd en 1k" in late
    assert "pwl(0 0 4.95e-06 0 5.05e-06 1u)" in late
    assert ".ic v(xdut.ring)=1.71" in late                             # the ring starts off its equilibrium


# -- power-up and brown-out pulses (design review R24, R30, R31) ------------------------------------

def test_shortest_pulse_clean_clock_reads_half(case):
    t, v = case("pwrup_clean.csv")
    xf, w, f = measure.shortest_pulse_xf(t, v, VDD, t[0])
    assert xf == pytest.approx(0.5, abs=2e-3)
    assert w == pytest.approx(500e-9, abs=1e-9) and f == pytest.approx(1.0, abs=1e-3)
    assert measure.settled_mhz(t, v, VDD) == pytest.approx(1.0, abs=1e-3)


def test_shortest_pulse_burst_fails(case):
    t, v = case("pwrup_burst.csv")
    xf, w, _ = measure.shortest_pulse_xf(t, v, VDD, t[0])
    assert xf == pytest.approx(0.05, abs=2e-3) and xf < 0.45
    assert w == pytest.approx(50e-9, abs=1e-9)


@pytest.mark.parametrize("name", ["pwrup_short_high.csv", "pwrup_short_low.csv"])
def test_shortest_pulse_picks_the_worst_of_high_and_low(case, name):
    t, v = case(name)
    xf, w, _ = measure.shortest_pulse_xf(t, v, VDD, t[0])
    assert xf == pytest.approx(0.40, abs=2e-3)


def test_shortest_pulse_leaves_out_what_the_dip_cut(case):
    t, v = case("brownout_cut.csv")
    assert measure.shortest_pulse_xf(t, v, VDD, 6.5e-6)[0] == pytest.approx(0.5, abs=2e-3)
    assert measure.shortest_pulse_xf(t, v, VDD, t[0])[0] == pytest.approx(0.15, abs=2e-3)
    t, v = case("brownout_fast_after.csv")
    assert measure.shortest_pulse_xf(t, v, VDD, 6.5e-6)[0] == pytest.approx(0.15, abs=2e-3)


def test_shortest_pulse_stopped_clock_reads_zero(case):
    t, v = case("flat_0v.csv")
    assert measure.shortest_pulse_xf(t, v, VDD, t[0])[0] == 0.0
    assert measure.settled_mhz(t, v, VDD) == 0.0


def test_shortest_pulse_bad_input_raises(case):
    t, v = case("pwrup_clean.csv")
    with pytest.raises(MeasureError):
        measure.shortest_pulse_xf(t, v, VDD, t[-1] + 1e-6)          # t_from after the data
    with pytest.raises(MeasureError):
        measure.shortest_pulse_xf(t[:-1], v, VDD, t[0])             # unequal lengths
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        measure.shortest_pulse_xf(t, bad, VDD, t[0])
    with pytest.raises(MeasureError):
        measure.shortest_pulse_xf([], [], VDD, 0.0)
    with pytest.raises(MeasureError):
        measure.settled_mhz(t, v, VDD, n=0)


@pytest.mark.parametrize("order", [1, -1])
def test_brownout_worst_in_both_orders(order):
    edges, xfs = [0.3, 0.7][::order], [0.41, 0.49][::order]
    assert benches.brownout_worst(edges, xfs) == (0.7, 0.41)
    assert benches.brownout_worst([0.7, 0.3][::order], [0.41, 0.49][::order]) == (0.7, 0.41)
    with pytest.raises(MeasureError):
        benches.brownout_worst([0.3], [0.4, 0.5])
    with pytest.raises(MeasureError):
        benches.brownout_worst([0.3, float("nan")], [0.4, 0.5])
    with pytest.raises(MeasureError):
        benches.brownout_worst([], [])


def test_brownout_dips_land_mid_pulse_and_phase_is_checked(case):
    t, v = case("pwrup_clean.csv")
    t_en = 0.5e-6                                   # the first high pulse from 6.5 us on starts at 7.2 us
    th, tl = benches.brownout_dips(t, v, VDD, t_en)
    assert th == pytest.approx(7.45e-6, abs=2e-9) and tl == pytest.approx(7.95e-6, abs=2e-9)
    assert benches.brownout_phase(t, v, VDD, th, "high") == pytest.approx(250e-9, abs=2e-9)
    assert benches.brownout_phase(t, v, VDD, tl, "low") == pytest.approx(250e-9, abs=2e-9)
    with pytest.raises(MeasureError):
        benches.brownout_phase(t, v, VDD, th, "low")               # a high pulse is not a low one
    with pytest.raises(MeasureError):
        benches.brownout_phase(t, v, VDD, 7.22e-6, "high")         # 20 ns after the rise: at the edge
    with pytest.raises(MeasureError):
        benches.brownout_phase(t, v, VDD, th, "middle")
    with pytest.raises(MeasureError):
        benches.brownout_dips(t, v, VDD, 40e-6)                    # no pulse after EN + 6 us
    t, v = case("flat_0v.csv")
    with pytest.raises(MeasureError):
        benches.brownout_dips(t, v, VDD, 0.0)


def test_brownout_fixture_follows_the_dip():
    text = benches.fixture_brownout(1.8, 0.7, 2, 10e-6, 17.3e-6)
    assert "VDDS vdds 0 pwl(0 1.8 1.73e-05 1.8 1.735e-05 0.4 1.835e-05 0.4 1.84e-05 1.8)" in text
    assert "VRG1 rg1_s 0 pwl(0 1.8 1.73e-05 1.8" in text and "VRG0 rg0_s 0 pwl(0 0 1.73e-05 0 " in text
    assert "VEN en_s 0 pwl(0 0 1e-05 0 1.0002e-05 1.8 1.73e-05 1.8 1.735e-05 0.4" in text
    assert "IREF vdd iref pwl(0 1e-06 1.73e-05 1e-06 1.735e-05 2.22222222e-07" in text
    assert benches.brownout_up(1.8, 17.3e-6) == pytest.approx(18.35e-6 + 50e-9 * 1.31 / 1.4)
    with pytest.raises(RuntimeError):
        benches.fixture_brownout(1.8, 0.7, 2, 10e-6, 9e-6)          # a dip before EN's step
    fast = benches.fixture_powerup(1.8, 0.7, 2, benches.PWRUP_FAST_RAMP)
    assert "VDDS vdds 0 pwl(0 0 1e-06 1.8)" in fast and "IREF vdd iref pwl(0 0 1e-06 1u)" in fast
