"""Known-answer cases of the range trim (design review R1)."""
import math
import random

import pytest

from loutick import trim


def test_all_low_ends_zero_takes_the_lowest_code_in_the_guard_band():
    # V0 above 0.5 V: f(0.5 V) = 0 at every code. The old rule divided by it or took 11.
    res = {0: (3.1, 0.0), 1: (4.5, 0.0), 2: (6.2, 0.0), 3: (8.7, 0.0)}
    assert trim.choose_code(res) == 1


def test_a_code_only_the_guard_band_rejects_is_passed_over():
    # code 0 meets the limits (4.3 >= 4.0) but not the margin (4.3 < 4.4): code 1
    assert trim.choose_code({0: (4.3, 0.0), 1: (5.7, 0.2), 2: (8.0, 0.6), 3: (11.0, 1.3)}) == 1
    # and on the low end: 0.95 MHz is inside the limit but outside the 0.9 MHz margin
    assert trim.choose_code({0: (3.0, 0.5), 1: (4.5, 0.95), 2: (6.3, 0.88), 3: (8.8, 1.5)}) == 2


def test_guard_band_edges_are_inclusive():
    assert trim.choose_code({0: (4.4, 0.9), 1: (6.0, 0.0)}) == 0
    assert trim.choose_code({0: (4.39999, 0.0), 1: (6.0, 0.0)}) == 1
    assert trim.choose_code({0: (4.5, 0.90001), 1: (6.0, 0.0)}) == 1


def test_only_the_second_rule_met_takes_its_lowest_code():
    # no code in the guard band; codes 1 and 2 meet the limits: the lower, 1
    res = {0: (3.5, 0.0), 1: (4.1, 0.5), 2: (5.5, 0.98), 3: (7.7, 1.4)}
    assert trim.choose_code(res) == 1
    # the same with the limit met at the low end only by code 2's 1.0 MHz exactly
    res = {0: (3.5, 0.0), 1: (4.0, 1.0), 2: (4.15, 1.0), 3: (7.7, 1.4)}
    assert trim.choose_code(res) == 1


def test_no_code_works_takes_the_smallest_shortfall():
    # shortfalls: 0: hi 25%; 1: hi 5%, lo 10% -> 10%; 2: lo 20%; 3: lo 60%
    res = {0: (3.0, 0.0), 1: (3.8, 1.1), 2: (5.0, 1.2), 3: (7.0, 1.6)}
    assert trim.shortfall(3.8, 1.1) == pytest.approx(0.10)
    assert trim.choose_code(res) == 1
    # the same shortfalls met in the other order (the smallest at the top code)
    res = {0: (3.0, 0.0), 1: (3.2, 0.2), 2: (3.4, 0.5), 3: (3.9, 1.02)}
    assert trim.choose_code(res) == 3


def test_shortfall_of_each_end_and_the_worst():
    assert trim.shortfall(4.5, 0.0) == 0.0
    assert trim.shortfall(3.0, 0.0) == pytest.approx(0.25)
    assert trim.shortfall(5.0, 1.5) == pytest.approx(0.5)
    assert trim.shortfall(3.0, 1.1) == pytest.approx(0.25)     # the high end is worse
    assert trim.shortfall(3.8, 1.5) == pytest.approx(0.5)      # the low end is worse


def test_shortfall_ties_go_to_the_lower_code():
    res = {2: (3.6, 0.0), 1: (3.6, 0.0), 3: (4.4, 1.1)}
    assert trim.choose_code(res) == 1


def test_codes_given_out_of_order():
    res = {3: (8.7, 0.0), 1: (4.4, 0.0), 2: (6.2, 0.0), 0: (3.1, 0.0)}
    assert trim.choose_code(res) == 1
    # rule 2 only, out of order: the lowest of 2 and 3
    assert trim.choose_code({3: (4.1, 0.0), 2: (4.05, 0.0), 1: (3.0, 0.0)}) == 2
    # rule 1 comes first even when only a higher code meets it
    assert trim.choose_code({3: (8.7, 0.0), 2: (4.1, 0.0), 1: (4.05, 0.0)}) == 3


def test_absent_codes():
    assert trim.choose_code({2: (6.0, 0.5)}) == 2
    assert trim.choose_code({3: (3.0, 0.0), 1: (2.0, 0.0)}) == 3


def _sims(table, seen):
    """simulate_hi and simulate_lo over a table {code: (f_hi, f_lo)}, logging ('hi'|'lo', code)."""
    def hi(code):
        seen.append(("hi", code))
        return table[code][0]

    def lo(code):
        seen.append(("lo", code))
        return table[code][1]
    return hi, lo


def test_trim_simulates_upward_and_stops_in_the_guard_band():
    seen = []
    table = {0: (3.1, 0.0), 1: (4.4, 0.0), 2: (6.2, 0.0), 3: (8.7, 0.0)}
    code, res = trim.trim(*_sims(table, seen), codes=(3, 1, 0, 2))
    assert code == 1
    # code 0's f(1.1 V) is under 4.0 MHz: its f(0.5 V) cannot change the choice and is not simulated
    assert seen == [("hi", 0), ("hi", 1), ("lo", 1)]
    assert res == {0: (3.1, None), 1: (4.4, 0.0)}


def test_trim_runs_every_code_when_none_is_in_the_guard_band():
    seen = []
    table = {0: (3.5, 0.0), 1: (4.1, 0.5), 2: (5.5, 0.98), 3: (7.7, 1.4)}
    code, res = trim.trim(*_sims(table, seen))
    assert code == 1
    assert [c for k, c in seen if k == "hi"] == [0, 1, 2, 3]
    assert [c for k, c in seen if k == "lo"] == [1, 2, 3]
    assert set(res) == {0, 1, 2, 3} and res[0] == (3.5, None)


def test_trim_simulates_every_low_end_when_rule_3_decides():
    # no code meets the limits: the shortfall of each code needs its f(0.5 V) too
    seen = []
    table = {0: (3.0, 0.0), 1: (3.8, 1.1), 2: (5.0, 1.2), 3: (7.0, 1.6)}
    code, res = trim.trim(*_sims(table, seen))
    assert code == 1
    assert sorted(c for k, c in seen if k == "lo") == [0, 1, 2, 3]
    assert res == table


def test_trim_chooses_as_choose_code_on_the_whole_table():
    # the lazy search must give the code that choose_code gives with every frequency known
    rng = random.Random(7)
    for _ in range(2000):
        table = {c: (round(rng.uniform(2.0, 9.0), 2), rng.choice((0.0, round(rng.uniform(0.0, 1.6), 2))))
                 for c in range(4)}
        got, res = trim.trim(*_sims(table, []))
        assert got == trim.choose_code(table), table
        assert all(res[c][0] == table[c][0] and res[c][1] in (None, table[c][1]) for c in res)


def test_trim_never_divides_by_the_low_end():
    # every f(0.5 V) exactly 0: the function must not raise ZeroDivisionError
    code, _ = trim.trim(lambda c: (3.0, 5.0, 7.0, 9.0)[c], lambda c: 0.0)
    assert code == 1


@pytest.mark.parametrize("bad", [
    {}, {0: (math.nan, 0.0)}, {0: (4.0, -0.1)}, {0: (4.0,)}, {0: "fast"}, {4: (5.0, 0.0)},
    {-1: (5.0, 0.0)}, {1.0: (5.0, 0.0)}, {True: (5.0, 0.0)}, {0: (math.inf, 0.0)},
])
def test_bad_results_raise(bad):
    with pytest.raises(ValueError):
        trim.choose_code(bad)


def test_bad_simulation_output_raises():
    with pytest.raises(ValueError):
        trim.trim(lambda c: None, lambda c: 0.0)
    with pytest.raises(ValueError):
        trim.trim(lambda c: 5.0, lambda c: "slow")
    with pytest.raises(ValueError):
        trim.trim(lambda c: -4.5, lambda c: 0.0)
    with pytest.raises(ValueError):
        trim.trim(lambda c: 4.5, lambda c: 0.0, codes=())
    with pytest.raises(ValueError):
        trim.trim(lambda c: 4.5, lambda c: 0.0, codes=(0, 0))


def test_code_bits():
    assert [trim.code_bits(c) for c in range(4)] == ["00", "01", "10", "11"]
    with pytest.raises(ValueError):
        trim.code_bits(4)
