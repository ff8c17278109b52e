"""Bench.parallel: independent transients of one bench side by side (loutick/benches.py)."""
import threading
import time

import numpy as np
import pytest
import types

from loutick import benches


def _bench():
    return benches.Bench(env=None, name="t")


def test_parallel_keeps_the_order_of_its_items():
    b = _bench()
    # later items finish first; the results still come back in the items' order
    got = b.parallel(lambda k: (time.sleep(0.01 * (5 - k)), k * k)[1], range(5))
    assert got == [0, 1, 4, 9, 16]


def test_parallel_raises_a_failure():
    b = _bench()

    def fn(k):
        if k == 2:
            raise RuntimeError("run 2 failed")
        return k

    with pytest.raises(RuntimeError, match="run 2 failed"):
        b.parallel(fn, range(4))


def test_parallel_runs_at_most_jobs_at_once():
    b = _bench()
    lock, now, peak = threading.Lock(), [0], [0]

    def fn(k):
        with lock:
            now[0] += 1
            peak[0] = max(peak[0], now[0])
        time.sleep(0.02)
        with lock:
            now[0] -= 1
        return k

    b.parallel(fn, range(3 * benches.JOBS))
    assert 1 < peak[0] <= benches.JOBS


def test_run_names_stay_unique_across_threads():
    b = _bench()
    names = b.parallel(lambda k: b._run_name("_x"), range(40))
    assert len(set(names)) == 40
    assert sorted(names) == [f"t_{k:02d}_x" for k in range(1, 41)]


class _Env:
    """Enough of spice.Environment for a bench whose runs are stood in for by a table."""
    vdd = 1.8
    corner = "tt"


def _square(f_mhz, tstop, vdd=1.8):
    """A 50% square wave at f_mhz from 0 to tstop with 0.1 ns edges, as (t, v); 0 V when f is 0."""
    if f_mhz <= 0:
        t = np.linspace(0.0, tstop, 101)
        return t, np.zeros_like(t)
    half = 0.5e-6 / f_mhz
    t, v = [0.0], [0.0]
    k = 1
    while k * half < tstop:
        level = vdd * (k % 2)
        t += [k * half, k * half + 1e-10]
        v += [v[-1], level]
        k += 1
    t.append(tstop)
    v.append(v[-1])
    return np.array(t), np.array(v)


def _table_bench(calls, table):
    """A Bench whose whole-clock runs are square waves at a table {code: (f_hi, f_lo)} for 1.1 and
    0.5 V (1 MHz elsewhere), each run logged in calls as (vctrl, code, tstop)."""
    b = benches.Bench(_Env(), "t")

    def clock(vctrl, code, vdd=None, tstop=None, **kw):
        calls.append((round(vctrl, 6), code, tstop))
        f = {benches.VCTRL_HI: table[code][0], benches.VCTRL_LO: table[code][1]}.get(round(vctrl, 6), 1.0)
        t, v = _square(f, tstop)
        return types.SimpleNamespace(t=t, v={"v(clkout)": v})

    b.clock = clock
    return b


TABLE = {0: (2.1, 0.0), 1: (3.2, 0.0), 2: (4.9, 0.22), 3: (7.0, 0.5)}


def test_trim_simulates_the_low_end_only_where_it_can_decide(tmp_path):
    calls = []
    code, res = _table_bench(calls, TABLE).trim()
    assert code == 2
    # f(1.1 V) at 00, 01, 10; f(0.5 V) at 10 only (00 and 01 are under 4.0 MHz at 1.1 V)
    assert [(v, c) for v, c, _ in calls] == [(1.1, 0), (1.1, 1), (1.1, 2), (0.5, 2)]
    assert res[2] == pytest.approx((4.9, 0.22), rel=2e-3) and res[0][1] is None


def test_a_bench_does_not_repeat_its_own_run(tmp_path):
    calls = []
    b = _table_bench(calls, TABLE)
    b.trim()
    n = len(calls)
    b.f_only(benches.VCTRL_HI, 2)
    b.f_only(benches.VCTRL_LO, 2, slow=True)
    assert len(calls) == n            # the trim's own runs at the chosen code
    b.f_only(benches.VCTRL_LO, 2)     # another window: a run of its own
    assert len(calls) == n + 1


def test_vctrl_for_converges_on_a_curved_tuning_line():
    # f = 10 (v - 0.45)^1.3 MHz: regula falsi from the 0.5 and 1.1 V points, 1% tolerance
    b = benches.Bench(_Env(), "t")
    curve = lambda v: 10.0 * max(v - 0.45, 0.0) ** 1.3
    tried = []

    def f_only(v, code, vdd=None, slow=False):
        tried.append(v)
        return curve(v)

    b.f_only = f_only
    results = {1: (curve(1.1), curve(0.5))}
    v, f = b.vctrl_for(2.0, 1, results)
    assert abs(f - 2.0) <= 0.02 and abs(curve(v) - f) < 1e-12
    assert len(tried) <= 4
    with pytest.raises(RuntimeError):
        b.vctrl_for(9.0, 1, results)          # above f(1.1 V): outside the curve
