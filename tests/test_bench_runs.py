"""Bench.parallel: independent transients of one bench side by side (loutick/benches.py)."""
import threading
import time

import pytest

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
    """Enough of spice.Environment for Bench.trim: files to hash and a run folder."""

    def __init__(self, root, header="* h\n.temp 27\n", corner="tt"):
        self.dir = root / "spec" / "tune" / corner
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header = root / f"header_{corner}.spice"
        self.header.write_text(header)
        self.netlist = root / "cells.spice"
        self.netlist.write_text("* The cells of bench tune\n.subckt x a\n.ends\n")
        self.top = self.netlist
        self.vdd = 1.8


def _counting_bench(env, name, calls, table):
    b = benches.Bench(env, name)

    def f_only(vctrl, code, vdd=None, slow=False):
        calls.append((name, vctrl, code))
        return table[code][0] if vctrl == benches.VCTRL_HI else table[code][1]

    b.f_only = f_only
    return b


TABLE = {0: (2.1, 0.0), 1: (3.2, 0.0), 2: (4.9, 0.22), 3: (7.0, 0.5)}


def test_trim_is_simulated_once_a_corner_and_read_by_the_others(tmp_path):
    calls = []
    env = _Env(tmp_path)
    first = _counting_bench(env, "tune", calls, TABLE).trim()
    n = len(calls)
    assert n == 6                     # codes 00, 01, 10: two points each; 10 meets the guard
    env2 = _Env(tmp_path)
    env2.dir = tmp_path / "spec" / "supply" / "tt"
    env2.dir.mkdir(parents=True)
    second = _counting_bench(env2, "supply", calls, TABLE).trim()
    assert len(calls) == n            # read, not simulated
    assert first == second
    assert first[0] == 2


def test_trim_is_not_shared_across_corners(tmp_path):
    calls = []
    _counting_bench(_Env(tmp_path, corner="tt"), "tune", calls, TABLE).trim()
    n = len(calls)
    _counting_bench(_Env(tmp_path, header="* h\n.temp -40\n", corner="ss_cold"), "tune", calls, TABLE).trim()
    assert len(calls) == 2 * n
