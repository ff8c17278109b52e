"""Known-answer tests of the RANGE-change measurement (loutick.measure.code_changes, range_step_figures;
loutick.benches modes_range-post) on the waveforms that tests/cases/make_cases.py writes: a CLKOUT that
toggles 1 ns after each CK rise, with each code's frequency from the first CK rise after a change on."""

import numpy as np
import pytest

from conftest import CASES, post_figures
from loutick import benches, measure, spice
from loutick.measure import MeasureError

VDD = 1.8


def load(name):
    t, v = spice.read_dat(CASES / f"{name}.dat", benches.RANGE_VECTORS)
    return t, v


def figures(name):
    t, v = load(name)
    first, changes = measure.code_changes(t, v["v(range1)"], v["v(range0)"], VDD)
    return first, changes, measure.range_step_figures(t, v["v(clkout)"], v["v(xdut.ck)"], changes, VDD)


def run_post(name, tmp_path, capsys):
    return post_figures("modes_range-post", f"{name}.dat", tmp_path, capsys, "range.dat", VDD)


# -- the measurement on small cases: 00 (1 MHz) -> 01 (1.5 MHz) at 4 us -> 00 at 10 us --------------

def test_code_changes_found_with_their_codes():
    first, changes, _ = figures("range_small_clean")
    assert first == 0b00
    assert [(c[1], c[2]) for c in changes] == [(0b00, 0b01), (0b01, 0b00)]
    # the pin's 50% crossing is mid-edge: 1 ns into its 2 ns edge
    assert [c[0] for c in changes] == pytest.approx([4.001e-6, 10.001e-6], abs=1e-12)


def test_clean_steps_up_and_down_both_read_half():
    _, _, (rows, pulse, settle, div_err, settled) = figures("range_small_clean")
    assert settled[0b00] == pytest.approx(1.0, rel=1e-6) and settled[0b01] == pytest.approx(1.5, rel=1e-6)
    # up: the new 1/3 us pulses times 1.5 MHz; down: the 1/3 us pulse in progress at the change times 1.5
    # MHz (judged against the new 1 MHz it would read 0.33; a full period in place of a pulse 1.0)
    assert [r[3] for r in rows] == pytest.approx([0.5, 0.5], rel=1e-6)
    assert pulse == pytest.approx(0.5, rel=1e-6)
    assert settle == pytest.approx(0.0, abs=1e-6)
    assert div_err == 0


def test_a_short_pulse_fails_the_row():
    # the third pulse after the step up lasts 0.2 us: 0.2 x 1.5 MHz = 0.3, under range_step_pulse's 0.45
    _, _, (rows, pulse, _, div_err, _) = figures("range_small_short")
    assert rows[0][3] == pytest.approx(0.3, rel=1e-6) and rows[1][3] == pytest.approx(0.5, rel=1e-6)
    assert pulse == pytest.approx(0.3, rel=1e-6) and pulse < 0.45
    assert div_err == 0


@pytest.mark.parametrize("case, errs", [("range_small_slow_first", (100 * (1 - 1 / 1.05), 0.0)),
                                        ("range_small_fast_last", (0.0, 3.0))])
def test_settle_takes_the_worst_change_in_either_order_and_either_sign(case, errs):
    # a period 5% long 2 us after the first change (f 4.76% low), or 3% short after the second (f 3% high):
    # both read as a positive error against the code's settled frequency
    _, _, (rows, pulse, settle, _, settled) = figures(case)
    assert [r[4] for r in rows] == pytest.approx(list(errs), abs=1e-6)
    assert settle == pytest.approx(max(errs), rel=1e-6)
    assert settled[0b01] == pytest.approx(1.5, rel=1e-6) and settled[0b00] == pytest.approx(1.0, rel=1e-6)
    assert pulse >= 0.5 - 1e-6


def test_pulses_alternate_and_cover_whole_pulses_only():
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7], dtype=float) * 1e-6
    v = np.array([0, 0, 1, 1, 0, 0, 1, 1], dtype=float) * VDD
    p0, p1, high = measure.pulses(t, v, VDD)
    assert p0 == pytest.approx([1.5e-6, 3.5e-6]) and p1 == pytest.approx([3.5e-6, 5.5e-6])
    assert list(high) == [True, False]


def test_settle_needs_periods_and_a_reference():
    t, v = load("range_small_clean")
    _, changes = measure.code_changes(t, v["v(range1)"], v["v(range0)"], VDD)
    # 8 us of settling leaves no whole period in the last 6 us segment, code 00's
    with pytest.raises(MeasureError, match="code 00: 0 whole period"):
        measure.range_step_figures(t, v["v(clkout)"], v["v(xdut.ck)"], changes, VDD, settle_after=8e-6)
    with pytest.raises(MeasureError, match="no code change"):
        measure.range_step_figures(t, v["v(clkout)"], v["v(xdut.ck)"], [], VDD)


def test_code_changes_reject_a_pin_stuck_between_levels():
    t, v = load("range_small_clean")
    r0 = np.where(t > 12e-6, 0.5 * VDD, v["v(range0)"])
    with pytest.raises(MeasureError, match="RANGE0 at .* neither low nor high"):
        measure.code_changes(t, v["v(range1)"], r0, VDD)


# -- the post on the deck's schedule ---------------------------------------------------------------

def test_post_clean_run(tmp_path, capsys):
    figs, out = run_post("range_good", tmp_path, capsys)
    assert figs["range_step_pulse"] == pytest.approx(0.5, abs=1e-4)
    assert figs["range_step_settle_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figs["range_step_divide"] == 0
    assert out.count("range: ") == 1 + len(benches.RANGE_EDGES)


@pytest.mark.parametrize("case, want", [("range_short_first", 0.2 * 0.75), ("range_short_last", 0.2 * 1.6875)])
def test_post_short_pulse_in_either_order(case, want, tmp_path, capsys):
    # a 0.2 us pulse after 00 -> 01 (the faster 0.75 MHz) or after 00 -> 11 (1.6875 MHz), the last change
    figs, _ = run_post(case, tmp_path, capsys)
    assert figs["range_step_pulse"] == pytest.approx(want, rel=1e-4)


def test_post_missing_pulse_counts_one(tmp_path, capsys):
    figs, _ = run_post("range_missing_pulse", tmp_path, capsys)
    assert figs["range_step_divide"] == 1


def test_post_run_off_schedule_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="not the schedule's"):
        run_post("range_wrong_order", tmp_path, capsys)


def test_post_garbled_or_missing_fails(tmp_path, capsys):
    with pytest.raises(spice.SimError, match="not a number"):
        run_post("range_garbled", tmp_path, capsys)
    with pytest.raises(spice.SimError, match="no data file"):
        benches.modes_range_post(str(tmp_path / "nothing"), VDD)


def test_schedule_matches_the_deck_and_the_cases():
    text = (CASES.parent.parent / "benches" / "modes_range.sp").read_text()
    tran = [ln for ln in text.splitlines() if ln.startswith("tran ")]
    assert len(tran) == 1 and float(tran[0].split()[2].rstrip("u")) * 1e-6 == pytest.approx(benches.RANGE_TSTOP)
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    assert mod.RANGE_SEQ == benches.RANGE_SEQ and mod.RANGE_EDGES == benches.RANGE_EDGES
    assert mod.RANGE_TSTOP == benches.RANGE_TSTOP
    # the deck's PWL sources: each pin's level after every edge is the schedule's
    src = " ".join(ln.lstrip("+") for ln in text.splitlines() if ln.startswith(("VRG", "+")))
    for pin, bit in (("VRG1", 1), ("VRG0", 0)):
        body = src.split(pin, 1)[1].split("pwl(", 1)[1].split(")", 1)[0].split()
        pts = [(float(a.rstrip("u")) * 1e-6 if a.endswith("u") else float(a), b) for a, b in zip(body[::2], body[1::2])]
        for e, code in zip((0.0,) + benches.RANGE_EDGES, benches.RANGE_SEQ):
            level = [b for a, b in pts if a <= e + 2.5e-9][-1]
            assert level == ("{vdd}" if (code >> bit) & 1 else "0"), (pin, e, code)
