"""Known-answer tests of loutick.measure on the waveforms in tests/cases/."""
import numpy as np
import pytest

from conftest import load_case
from loutick import measure
from loutick.measure import MeasureError

VDD = 1.8


# -- crossings, frequency, duty, swing ------------------------------------------------------------

def test_crossings_are_interpolated_at_mid_edge():
    t, v = load_case("square_2mhz_30pct.csv")
    rises = measure.crossings(t, v, 0.9, "rise")
    falls = measure.crossings(t, v, 0.9, "fall")
    want_r = 0.2e-6 + 0.5e-6 * np.arange(10)
    assert rises == pytest.approx(want_r, abs=1e-13)
    assert falls == pytest.approx(want_r + 0.15e-6, abs=1e-13)


def test_crossings_off_centre_level_and_bad_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(MeasureError, match="edge"):
        measure.crossings(t, v, 0.5, "up")


def test_crossings_alternate_when_a_sample_sits_on_the_level():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 0.0, 0.5, 1.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.0, 3.0])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([1.0])   # a touch: zero width


def test_frequency_is_2mhz():
    t, v = load_case("square_2mhz_30pct.csv")
    assert measure.frequency_mhz(t, v, VDD, 0.0, 5.2e-6) == pytest.approx(2.000, abs=1e-6)
    # a window that clips edges still counts whole periods between its first and last rise
    assert measure.frequency_mhz(t, v, VDD, 0.45e-6, 3.0e-6) == pytest.approx(2.000, abs=1e-6)
    assert measure.periods(t, v, VDD, 0.0, 5.2e-6) == pytest.approx(np.full(9, 0.5e-6), abs=1e-13)


def test_frequency_with_fewer_than_two_edges_is_zero():
    t, v = load_case("square_2mhz_30pct.csv")
    assert measure.frequency_mhz(t, v, VDD, 0.1e-6, 0.6e-6) == 0.0     # one rise at 0.2 us
    t, v = load_case("flat_0v.csv")
    assert measure.frequency_mhz(t, v, VDD, 0.0, 20e-6) == 0.0
    assert measure.periods(t, v, VDD, 0.0, 20e-6).size == 0


def test_frequency_reads_at_half_of_the_given_vdd():
    # a 60% wave crosses 0.9 V (half of 1.8 V) but not 1.2 V (half of 2.4 V)
    t, v = load_case("partial_60pct.csv")
    assert measure.frequency_mhz(t, v, VDD, 1.0e-6, 10e-6) == pytest.approx(1.0, abs=1e-6)
    assert measure.frequency_mhz(t, v, 2.4, 1.0e-6, 10e-6) == 0.0


def test_duty_is_30_not_70():
    t, v = load_case("square_2mhz_30pct.csv")
    assert measure.duty_pct(t, v, VDD, 0.0, 5.2e-6) == pytest.approx(30.0, abs=1e-6)
    # the inverted wave has 70% duty
    assert measure.duty_pct(t, VDD - v, VDD, 0.0, 5.2e-6) == pytest.approx(70.0, abs=1e-6)


def test_duty_is_a_mean_over_periods():
    # two periods of 1 us: 40% then 60% high -> 50%; and 20% then 50% -> 35%
    t = np.array([0, 0.999, 1.0, 1.4, 1.401, 2.0, 2.001, 2.6, 2.601, 3.0, 3.001, 3.5]) * 1e-6
    v = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1]) * VDD
    assert measure.duty_pct(t, v, VDD, 0.5e-6, 3.5e-6) == pytest.approx(50.0, abs=0.2)
    t2 = np.array([0, 0.999, 1.0, 1.2, 1.201, 2.0, 2.001, 2.5, 2.501, 3.0, 3.001, 3.5]) * 1e-6
    assert measure.duty_pct(t2, v, VDD, 0.5e-6, 3.5e-6) == pytest.approx(35.0, abs=0.2)


def test_duty_needs_a_whole_period():
    t, v = load_case("square_2mhz_30pct.csv")
    with pytest.raises(MeasureError, match="whole period"):
        measure.duty_pct(t, v, VDD, 0.1e-6, 0.6e-6)
    t, v = load_case("flat_0v.csv")
    with pytest.raises(MeasureError, match="whole period"):
        measure.duty_pct(t, v, VDD, 0.0, 20e-6)


def test_swing():
    t, v = load_case("square_2mhz_30pct.csv")
    assert measure.swing_pct(t, v, VDD, 0.0, 5.2e-6) == pytest.approx(100.0)
    t, v = load_case("partial_60pct.csv")
    assert measure.swing_pct(t, v, VDD, 0.0, 10e-6) == pytest.approx(60.0)
    assert measure.swing_pct(t, v, 0.9, 0.0, 10e-6) == pytest.approx(120.0)
    t, v = load_case("flat_0v.csv")
    assert measure.swing_pct(t, v, VDD, 10e-6, 20e-6) == 0.0
    # a wave between 0.45 and 1.35 V (not from 0 V) swings 50%
    t, v = load_case("square_2mhz_30pct.csv")
    assert measure.swing_pct(t, 0.45 + 0.5 * v, VDD, 0.0, 5.2e-6) == pytest.approx(50.0)


# -- start-up (design review R5) ------------------------------------------------------------------

def test_first_edge_skips_the_runt_and_the_pulse_before_enable():
    t, v = load_case("startup_1mhz_0p7us.csv")
    assert measure.first_edge_us(t, v, VDD, 1.0e-6, 8e-6) == pytest.approx(0.7, abs=1e-6)
    # from an enable at 0.2 us the pulse at 0.3 us is the first full-swing edge
    assert measure.first_edge_us(t, v, VDD, 0.2e-6, 8e-6) == pytest.approx(0.1, abs=1e-6)


def test_first_edge_on_a_flat_start_is_the_window_length():
    t, v = load_case("flat_0v.csv")
    assert measure.first_edge_us(t, v, VDD, 10e-6, 20e-6) == pytest.approx(10.0)
    assert measure.first_edge_us(t, v, VDD, 12e-6, 15e-6) == pytest.approx(3.0)


def test_first_edge_without_full_swing_is_the_window_length():
    t, v = load_case("partial_60pct.csv")
    assert measure.first_edge_us(t, v, VDD, 1.0e-6, 10e-6) == pytest.approx(9.0)
    # the same wave read against a 1.19 V supply reaches 90% (1.071 V): first rise at 1.5 us
    assert measure.first_edge_us(t, v, 1.19, 1.0e-6, 10e-6) == pytest.approx(0.5, abs=1e-3)


def test_first_edge_after_t_end_is_not_counted():
    t, v = load_case("startup_1mhz_0p7us.csv")
    assert measure.first_edge_us(t, v, VDD, 1.0e-6, 1.6e-6) == pytest.approx(0.6)


def test_settle_worst_error_in_both_orders_and_signs():
    for name in ("settle_big_first.csv", "settle_big_last.csv", "settle_negative.csv"):
        t, v = load_case(name)
        err = measure.settle_err_pct(t, v, VDD, 1e-6, t[-1])
        assert err == pytest.approx(3.0, abs=1e-6), name


def test_settle_judges_only_periods_after_the_settling_time():
    t, v = load_case("settle_big_first.csv")
    # starting the judged periods at 5 us takes in the 1.2 MHz period from 5.67 us: 20% off
    assert measure.settle_err_pct(t, v, VDD, 1e-6, t[-1], after=4e-6) == pytest.approx(20.0, abs=1e-6)


def test_settle_final_frequency_is_the_last_four_periods():
    t, v = load_case("settle_big_first.csv")
    # end the window just after the +3% and -1% periods and four 1 MHz ones: still 3%
    r = measure.crossings(t, v, 0.9, "rise")
    end = r[12] + 0.2e-6
    assert measure.settle_err_pct(t, v, VDD, 1e-6, end) == pytest.approx(3.0, abs=1e-6)
    # ending after only three 1 MHz periods, the final frequency includes the -1% period
    end = r[11] + 0.2e-6
    f_final = 4 / (r[11] - r[7])
    want = abs(1.03e6 - f_final) / f_final * 100
    assert measure.settle_err_pct(t, v, VDD, 1e-6, end) == pytest.approx(want, rel=1e-6)


def test_settle_on_a_flat_start_is_100():
    t, v = load_case("flat_0v.csv")
    assert measure.settle_err_pct(t, v, VDD, 10e-6, 20e-6) == 100.0


def test_settle_with_too_few_edges_is_100():
    t, v = load_case("settle_big_first.csv")
    r = measure.crossings(t, v, 0.9, "rise")
    # five rises after 6 us (6.5 us onward) leave no final frequency: 100%
    assert measure.settle_err_pct(t, v, VDD, 1e-6, r[10] + 0.1e-6) == 100.0
    assert measure.settle_err_pct(t, v, VDD, 1e-6, r[11] + 0.1e-6) < 100.0


def test_start_up_rows_fail_on_a_flat_waveform():
    # the locked limits are at most 1 us and 2%: a flat start must print figures above both
    t, v = load_case("flat_0v.csv")
    assert measure.first_edge_us(t, v, VDD, 10e-6, 20e-6) > 1.0
    assert measure.settle_err_pct(t, v, VDD, 10e-6, 20e-6) > 2.0


# -- current --------------------------------------------------------------------------------------

def test_average_current_of_a_ramp_keeps_its_sign():
    t, i = load_case("ramp_current.csv")
    assert measure.average_ua(t, i, 2e-6, 6e-6) == pytest.approx(-4.0, abs=1e-9)
    assert measure.average_ua(t, -i, 2e-6, 6e-6) == pytest.approx(4.0, abs=1e-9)
    assert measure.average_ua(t, i, 0.0, 10e-6) == pytest.approx(-4.5, abs=1e-9)
    assert measure.average_ua(t, i, 7.7e-6, 10e-6) == pytest.approx(-(2 + 0.5 * 8.85), abs=1e-9)


def test_average_current_of_a_pulse():
    t = np.array([0, 1, 1.001, 2, 2.001, 4]) * 1e-6
    i = np.array([0, 0, -10, -10, 0, 0]) * 1e-6
    # 10 uA for ~1 us in a 4 us window: -2.5 uA (to within the 1 ns edges)
    assert measure.average_ua(t, i, 0, 4e-6) == pytest.approx(-2.5, abs=0.01)


# -- tuning sweeps --------------------------------------------------------------------------------

V = np.round(np.arange(0.5, 1.1001, 0.05), 3)


def test_kvco_min_and_max_in_both_orders():
    # 0 until 0.6 V, then segments of 4, 8, 8, 12, 6 ... MHz/V
    slopes = np.array([0, 0, 4, 8, 8, 12, 6, 6, 6, 6, 6, 6])
    f = np.concatenate(([0.0], np.cumsum(slopes * 0.05)))
    # f: 0 0 0 .2 .6 1.0 1.6 1.9 2.2 2.5 2.8 3.1 3.4 -> segments overlapping 1..4: 12 and 6s
    lo, hi = measure.kvco(V, f)
    assert (lo, hi) == (pytest.approx(6.0), pytest.approx(12.0))
    slopes2 = np.array([0, 0, 4, 8, 8, 6, 6, 6, 6, 6, 6, 12])
    f2 = np.concatenate(([0.0], np.cumsum(slopes2 * 0.05)))
    lo, hi = measure.kvco(V, f2)
    assert (lo, hi) == (pytest.approx(6.0), pytest.approx(12.0))


def test_kvco_counts_segments_that_only_partly_overlap():
    v = np.array([0.5, 0.6, 0.7, 0.8])
    f = np.array([0.0, 1.5, 4.5, 9.0])       # slopes 15, 30, 45; the last starts above 4 MHz
    assert measure.kvco(v, f) == (pytest.approx(15.0), pytest.approx(30.0))
    f = np.array([0.0, 0.9, 1.0, 2.0])       # 0.9 -> 1.0 ends at 1.0: no overlap; 1.0 -> 2.0 does
    assert measure.kvco(v, f) == (pytest.approx(10.0), pytest.approx(10.0))


def test_kvco_keeps_a_falling_segment_negative():
    v = np.array([0.5, 0.6, 0.7, 0.8])
    f = np.array([1.5, 2.5, 2.0, 3.0])
    assert measure.kvco(v, f) == (pytest.approx(-5.0), pytest.approx(10.0))


def test_kvco_without_an_overlapping_segment_raises():
    with pytest.raises(MeasureError, match="overlaps"):
        measure.kvco(V, np.zeros_like(V))
    with pytest.raises(MeasureError, match="overlaps"):
        measure.kvco(V, np.full_like(V, 5.0))


def test_intercept_v0():
    f = np.clip((V - 0.55) * 7.5, 0, None)       # 1 MHz at 0.6833 V, 4 MHz at 1.0833 V
    v1, v4, v0 = measure.intercept_v0(V, f)
    assert v1 == pytest.approx(0.55 + 1 / 7.5)
    assert v4 == pytest.approx(0.55 + 4 / 7.5)
    assert v0 == pytest.approx(0.55)
    # a bent curve: the line through the two points, not the curve's foot
    f = np.array([0, 0, 0.5, 1.5, 2.0, 2.5, 3.5, 4.5, 5, 5, 5, 5, 5.0])
    v1, v4, v0 = measure.intercept_v0(V, f)
    assert v1 == pytest.approx(0.625)
    assert v4 == pytest.approx(0.825)
    assert v0 == pytest.approx(0.625 - 0.2 / 3)


def test_intercept_takes_the_first_upward_crossing():
    v = np.array([0.5, 0.6, 0.7, 0.8, 0.9])
    f = np.array([0.0, 2.0, 0.5, 2.0, 5.0])
    v1, v4, _ = measure.intercept_v0(v, f)
    assert v1 == pytest.approx(0.55)
    assert v4 == pytest.approx(0.8 + 2 / 30)


def test_intercept_raises_when_the_sweep_misses_an_end():
    with pytest.raises(MeasureError, match="never reaches 4"):
        measure.intercept_v0(V, np.linspace(0, 3.9, V.size))
    with pytest.raises(MeasureError, match="never reaches 1"):
        measure.intercept_v0(V, np.linspace(0, 0.9, V.size))
    with pytest.raises(MeasureError, match="starts above"):
        measure.intercept_v0(V, np.linspace(1.2, 6, V.size))


# -- EN falling: pulse widths and a runt after the last pulse ------------------------------------

def _pulses(widths, gap=200e-9, dt=1e-9, tail=300e-9, runt=0.0):
    """Square pulses of the given widths (s), each after a low gap; then a low tail, in which a
    one-sample runt of height `runt` (V) sits 100 ns after the last fall."""
    levels = []
    for w in widths:
        levels += [0.0] * int(round(gap / dt)) + [VDD] * int(round(w / dt))
    tail_levels = [0.0] * int(round(tail / dt))
    if runt:
        tail_levels[100] = runt
    levels += tail_levels
    return np.arange(len(levels)) * dt, np.array(levels)


def test_high_pulses_unequal_widths_in_both_orders():
    for widths in ((250e-9, 5e-9, 125e-9), (125e-9, 5e-9, 250e-9)):
        t, v = _pulses(widths)
        got = measure.high_pulses(t, v, VDD, 0, t[-1])
        assert got == pytest.approx(widths, abs=1.5e-9)
        assert got.min() == pytest.approx(5e-9, abs=1.5e-9)


def test_high_pulses_leaves_out_a_pulse_cut_by_the_data_end():
    t, v = _pulses((100e-9,), tail=100e-9)
    v[-50:] = VDD
    assert measure.high_pulses(t, v, VDD, 0, t[-1]) == pytest.approx([100e-9], abs=1.5e-9)


def test_high_pulses_only_those_starting_in_the_window():
    t, v = _pulses((100e-9, 30e-9))
    # the first pulse rises at 200 ns, the second at 500 ns
    assert measure.high_pulses(t, v, VDD, 400e-9, t[-1]) == pytest.approx([30e-9], abs=1.5e-9)


def test_highest_after_sees_a_runt_below_half():
    t, v = _pulses((100e-9,), runt=0.6)
    assert measure.highest_after_pct(t, v, VDD, 310e-9) == pytest.approx(100 * 0.6 / VDD)
    t, v = _pulses((100e-9,))
    assert measure.highest_after_pct(t, v, VDD, 310e-9) == 0.0


def test_highest_after_the_data_end_raises():
    t, v = _pulses((100e-9,))
    with pytest.raises(MeasureError, match="no sample"):
        measure.highest_after_pct(t, v, VDD, t[-1] + 1e-9)


# -- bad input ------------------------------------------------------------------------------------

T = np.linspace(0, 1e-6, 11)
W = np.linspace(0, 1.8, 11)

WAVE_CALLS = {
    "crossings": lambda t, v: measure.crossings(t, v, 0.9, "rise"),
    "periods": lambda t, v: measure.periods(t, v, VDD, 0, 1e-6),
    "frequency_mhz": lambda t, v: measure.frequency_mhz(t, v, VDD, 0, 1e-6),
    "duty_pct": lambda t, v: measure.duty_pct(t, v, VDD, 0, 1e-6),
    "swing_pct": lambda t, v: measure.swing_pct(t, v, VDD, 0, 1e-6),
    "high_pulses": lambda t, v: measure.high_pulses(t, v, VDD, 0, 1e-6),
    "highest_after_pct": lambda t, v: measure.highest_after_pct(t, v, VDD, 0),
    "first_edge_us": lambda t, v: measure.first_edge_us(t, v, VDD, 0, 1e-6),
    "settle_err_pct": lambda t, v: measure.settle_err_pct(t, v, VDD, 0, 1e-6, after=0.1e-6),
    "average_ua": lambda t, v: measure.average_ua(t, v, 0, 1e-6),
    "kvco": lambda t, v: measure.kvco(t, v),
    "intercept_v0": lambda t, v: measure.intercept_v0(t, v),
}

BAD = {
    "empty": (np.array([]), np.array([])),
    "lengths": (T, W[:-1]),
    "nan_v": (T, np.where(np.arange(11) == 5, np.nan, W)),
    "nan_t": (np.where(np.arange(11) == 5, np.nan, T), W),
    "decreasing_t": (T[::-1], W),
    "repeated_t": (np.concatenate((T[:5], T[4:10])), W),
    "not_numbers": (["a"] * 11, W),
}


@pytest.mark.parametrize("bad", sorted(BAD))
@pytest.mark.parametrize("func", sorted(WAVE_CALLS))
def test_bad_input_raises(func, bad):
    t, v = BAD[bad]
    with pytest.raises(MeasureError):
        WAVE_CALLS[func](t, v)


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


def test_windows_outside_the_data_or_reversed_raise():
    t, v = load_case("square_2mhz_30pct.csv")
    with pytest.raises(MeasureError, match="not inside"):
        measure.frequency_mhz(t, v, VDD, 0.0, 6e-6)
    with pytest.raises(MeasureError, match="not after"):
        measure.frequency_mhz(t, v, VDD, 3e-6, 1e-6)
    with pytest.raises(MeasureError, match="not inside"):
        measure.first_edge_us(t, v, VDD, 1e-6, 9e-6)
    with pytest.raises(MeasureError, match="positive"):
        measure.duty_pct(t, v, 0.0, 0.0, 5e-6)
