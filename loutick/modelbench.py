"""The model bench: block simulations -> loutick's model (loutick/model.py) -> its agreement with the
whole clock (row model_agreement: model.err_pct).

    python3 -m loutick.modelbench                  # under signoff: SIGNOFF_* set
    python3 -m loutick.modelbench --corner tt      # while designing: a local run folder (schematic ring)

At the corner signoff runs it at:
1. the trim (loutick/trim.py; each command bench trims for itself): the trimmed code;
2. the block runs (loutick/blockruns.py), the model's only source of parameters: vtoi's .dc per code,
   and the ring with the Schmitt and div2 fed from a current source: a pilot run at PILOT_A, then
   N_RING runs whose currents put CK over RING_SPAN by the pilot's frequency per unit current, and two
   runs at 1.71 and 1.89 V for the supply term, all in one ngspice run;
3. the model's VCTRL for each of F_POINTS at the trimmed code, and a whole-clock transient at each: the
   benches' fixture (loutick/benches.py), which holds RANGE at its code from the operating point on
   (checked: a code step kicks vtoi's mirror gate, which takes microseconds to recover, tt, code 10,
   VCTRL 0.7 V: 1.275 MHz read 2 to 6.5 us after EN against 1.224 MHz settled, and the model is of the
   settled clock). CLKOUT's frequency is read over a
   window that opens SETTLE_1MHZ x (1 MHz / f) after EN (at least SETTLE_MIN): after a rest the bias
   relaxes with a time constant that grows as the current falls (ff_hot, 1 MHz, while VBN was decoupled
   by 4.2 pF: CK periods 448 ns after EN, 511 ns settled, about 2.3 us; the decoupling is gone and the
   window was kept), and it holds WINDOW_PERIODS CLKOUT periods (at least WINDOW_MIN).

It prints `code = N`, err_pct (the largest |f_model - f_transistors| / f_transistors over the points, in
%) and the model's fitted figures (model.Model.figures), each as a `name = value` line, with a line per
point and the runs' count and CPU time. A failed simulation or measurement exits non-zero.
"""
import argparse
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from loutick import benches, blockruns, measure, model, spice

F_POINTS = (1.0, 1.75, 2.5, 3.25, 4.0)     # MHz, CLKOUT: the compared points, over the 1 to 4 MHz range
PILOT_A = 400e-9                           # A: the ring's pilot current
PILOT_K_MIN = 5.0                          # MHz/uA: below any corner's K (ss_cold about 7), for the pilot's window
RING_SPAN = (1.5, 10.0)                    # MHz, CK: the runs' span, beyond the points' 2 to 8 MHz
N_RING = 4                                 # ring runs over RING_SPAN (and the pilot)
RING_GUESS = 0.85                          # windows sized for 85% of the pilot's K: K falls above the pilot's current
NEAR_I = 0.02                              # runs closer than this in current: one is kept (distinct_currents)
NEED_F_CK = (1.9, 8.4)                     # MHz, CK: what the runs must cover (the points' 2 to 8 MHz)
EXTEND_TRIES = 2                           # more runs at an end the main runs missed, at most
SUPPLY_F_CK = 4.0                          # MHz, CK: the supply runs' point (CLKOUT 2 MHz)
SETTLE_1MHZ = 7e-6                         # s after EN at 1 MHz, scaled by 1 MHz / f
SETTLE_MIN = 2.0e-6
WINDOW_PERIODS = 3
WINDOW_MIN = 1.2e-6


def _cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# -- block runs -> model ----------------------------------------------------------------------------

def pilot(env, name="ring_pilot"):
    """One ring run at PILOT_A: its CK frequency per unit current (MHz/uA)."""
    plan = blockruns.ring_plan([PILOT_A], [PILOT_K_MIN * PILOT_A * 1e6], env.vdd)
    p = blockruns.ring_runs(env, plan, name=name)[0]
    return p, p.f_ck_mhz / (p.i_a * 1e6)


def ring_plan(k_pilot, span, n, vdd, supply_f_ck=SUPPLY_F_CK, guess=RING_GUESS):
    """The main ring runs: n currents that put CK geometrically over span by K = k_pilot (MHz/uA), then
    the two supply runs at the current for supply_f_ck. Returns (plan, number of supply runs)."""
    lo, hi = span
    if not (0 < lo < hi) or n < 2:
        raise ValueError(f"ring span {span!r} with {n} runs")
    targets = np.geomspace(lo, hi, n)
    currents = [f / k_pilot * 1e-6 for f in targets]
    plan = blockruns.ring_plan(currents, [f * guess for f in targets], vdd)
    i_s = supply_f_ck / k_pilot * 1e-6
    for v in (model.SUPPLY_LO, model.SUPPLY_HI):
        plan += blockruns.ring_plan([i_s], [supply_f_ck * guess], v)
    return plan, 2


def fit_model(sweep, ring_points, vdd, label=""):
    """The model from a vtoi sweep and ring RingPoints (at vdd, and the two supply runs at one current)."""
    main = [p for p in ring_points if abs(p.vdd - vdd) < 1e-9]
    supply = [p for p in ring_points if abs(p.vdd - vdd) >= 1e-9]
    # K(I) from runs apart in current (distinct_currents); the supply pair below may still use any run
    kept = distinct_currents(main)[0]
    ring = model.Ring([p.i_a for p in kept], [p.f_ck_mhz for p in kept], vdd, 0.0)
    if len(supply) != 2:
        # at a corner whose supply is one of the supply runs', that run is a main run: take it from there
        if len(supply) == 1:
            same = [p for p in main if abs(p.i_a - supply[0].i_a) <= 1e-9 * p.i_a]
            if same:
                supply = [supply[0], same[0]]
        if len(supply) != 2:
            raise model.ModelError(f"{len(supply)} supply runs, expected 2")
    s = model.supply_term([(p.vdd, p.i_a, p.f_ck_mhz) for p in supply], ring)
    ring = model.Ring(ring.i_a, ring.f_ck, vdd, s)
    return model.Model(model.Vtoi(sweep.vctrl, sweep.i_vbn, i_floor=sweep.i_floor), ring, label=label)


def distinct_currents(points, near=None):
    """The ring runs with no two at one supply closer than `near` (relative) in current: of such a pair
    the run with fewer whole periods goes. Two runs 0.1% apart in current differ in CK by their
    readings' own noise (a few 0.1%), so together they can make K(I) I fall, which the model's ring
    refuses (make model-records stopped so at ff_hot_lowv: the pilot at 400.0 nA, 6.7316 MHz, and a
    main run at 400.3 nA, 6.7089 MHz). Returns (kept, dropped)."""
    near = NEAR_I if near is None else near
    kept, dropped = [], []
    for p in sorted(points, key=lambda q: (q.vdd, q.i_a)):
        q = kept[-1] if kept else None
        if q is not None and abs(q.vdd - p.vdd) < 1e-9 and p.i_a - q.i_a <= near * q.i_a:
            if p.periods > q.periods:
                kept[-1], p = p, q
            dropped.append(p)
        else:
            kept.append(p)
    return kept, dropped


def extend_current(points, f_want=None, i_want=None):
    """The current for one more ring run: at i_want, or where CK reaches f_want by the log-log line
    through the two runs nearest that end (K changes slowly with the current: the small-current term)."""
    if i_want is not None:
        return float(i_want)
    pts = sorted(points, key=lambda p: p.i_a)
    a, b = (pts[0], pts[1]) if f_want < pts[0].f_ck_mhz else (pts[-2], pts[-1])
    slope = math.log(b.i_a / a.i_a) / math.log(b.f_ck_mhz / a.f_ck_mhz)
    return a.i_a * math.exp(slope * math.log(f_want / a.f_ck_mhz))


def block_model(env, span=RING_SPAN, n=N_RING, codes=model.CODES, log=print, prefix="",
                need=NEED_F_CK, need_i=None, jobs=2):
    """Run the block simulations at env and build the model. vtoi's sweeps (one at a time) run beside
    the ring's pilot, so that two ngspice runs at most run at once; then the main ring runs. span is
    the CK span (MHz) of the main runs, or a function of (vtoi sweep, pilot K) that gives it. need:
    the CK span (MHz, either end may be None) the runs must cover, and need_i a function of the vtoi
    sweep that gives the currents (A, lo and hi, either None) they must cover: an end that the main
    runs miss (K at the ends differs from the pilot's) gets one more run there, up to EXTEND_TRIES
    times. With jobs=1 every run is in sequence (for callers that run two of these at once).
    Returns (model, counts)."""
    with ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as pool:
        fv = pool.submit(blockruns.vtoi_sweep, env, codes, f"{prefix}vtoi", 1)
        fp = pool.submit(pilot, env, f"{prefix}ring_pilot")
        sweep = fv.result()
        p0, k = fp.result()
    if callable(span):
        span = span(sweep, k)
    plan, _ = ring_plan(k, span, n, env.vdd)
    points = [p0] + blockruns.ring_runs(env, plan, name=f"{prefix}ring")
    n_tran = 1 + len(plan)
    i_lo_need, i_hi_need = need_i(sweep) if need_i is not None else (None, None)
    f_lo_need, f_hi_need = need if need is not None else (None, None)
    for attempt in range(EXTEND_TRIES):
        main = [p for p in points if abs(p.vdd - env.vdd) < 1e-9]
        f_lo = min(p.f_ck_mhz for p in main)
        f_hi = max(p.f_ck_mhz for p in main)
        i_lo = min(p.i_a for p in main)
        i_hi = max(p.i_a for p in main)
        extra = []
        if f_lo_need is not None and f_lo > f_lo_need:
            extra.append((extend_current(main, f_want=0.95 * f_lo_need), 0.95 * f_lo_need))
        if i_lo_need is not None and i_lo > i_lo_need:
            extra.append((0.97 * i_lo_need, f_lo * 0.97 * i_lo_need / i_lo))
        if f_hi_need is not None and f_hi < f_hi_need:
            extra.append((extend_current(main, f_want=1.05 * f_hi_need), 1.05 * f_hi_need))
        if i_hi_need is not None and i_hi < i_hi_need:
            extra.append((1.03 * i_hi_need, f_hi * 1.03 * i_hi_need / i_hi))
        if not extra:
            break
        xplan = blockruns.ring_plan([e[0] for e in extra], [RING_GUESS * e[1] for e in extra], env.vdd)
        points += blockruns.ring_runs(env, xplan, name=f"{prefix}ring_x{attempt + 1}")
        n_tran += len(xplan)
    for p in distinct_currents([p for p in points if abs(p.vdd - env.vdd) < 1e-9])[1]:
        log(f"ring run left out of K(I): {p.i_a * 1e9:.3f} nA at {p.vdd:.3f} V lies within {NEAR_I:.0%} of "
            f"a run with more periods")
    m = fit_model(sweep, points, env.vdd, label=env.corner)
    for p in points:
        log(f"ring run: {p.i_a * 1e9:.3f} nA at {p.vdd:.3f} V: CK {p.f_ck_mhz:.5f} MHz, CLKOUT "
            f"{p.f_clk_mhz:.5f} MHz, {p.periods} periods from {p.window[0] * 1e6:.3f} to "
            f"{p.window[1] * 1e6:.3f} us")
    counts = {"dc": len(codes), "ring_transients": n_tran}
    return m, counts


# -- the whole clock ---------------------------------------------------------------------------------

def clock_window(f_mhz):
    """(t0, t1) s of CLKOUT's frequency window at a point expected near f_mhz."""
    f = float(f_mhz)
    if not f > 0:
        raise ValueError(f"window for {f!r} MHz")
    t0 = benches.T_EN + min(max(SETTLE_1MHZ / f, SETTLE_MIN), SETTLE_1MHZ)
    return t0, t0 + max(WINDOW_PERIODS / f * 1e-6, WINDOW_MIN)


def clock_f(b, vctrl, code, f_expect):
    """The whole clock's CLKOUT frequency (MHz) at VCTRL and code, RANGE at DC from the start."""
    vdd = b.env.vdd
    t0, t1 = clock_window(f_expect)
    tstop = math.ceil(t1 * 1e9) * 1e-9 + 1e-9
    r = b.run_body(blockruns.clock_fixture(vdd, vctrl, code), f"{round(tstop * 1e9)}n",
                   f"_v{vctrl:.4f}")
    return measure.frequency_mhz(r.t, r.v["v(clkout)"], vdd, t0, t1), (t0, t1)


def bench_model(b):
    env = b.env
    c0, t_start = _cpu(), time.time()
    code, _ = b.trim()
    n_trim = b.count
    c1 = _cpu()
    m, counts = block_model(env)
    c2 = _cpu()
    vs = [m.vctrl_for(f, code) for f in F_POINTS]
    got = b.parallel(lambda kv: clock_f(b, kv[1], code, F_POINTS[kv[0]]), list(enumerate(vs)))
    c3 = _cpu()
    f_model = [m.f_mhz(v, code) for v in vs]
    f_tr = [g[0] for g in got]
    for f_t, v, fm, (ft, (t0, t1)) in zip(F_POINTS, vs, f_model, got):
        err = abs(fm - ft) / ft * 100 if ft > 0 else float("inf")
        print(f"model point: code {code:02b}, VCTRL {v:.4f} V, IRING {m.iring(v, code) * 1e9:.3f} nA: "
              f"model {fm:.4f} MHz, whole clock {ft:.4f} MHz ({t0 * 1e6:.2f} to {t1 * 1e6:.2f} us), "
              f"error {err:.3f} %")
    spice.figure("err_pct", model.err_pct(f_model, f_tr), "{:.3f}")
    for name, value in m.figures().items():
        spice.figure(name, value, "{:.6g}")
    print(f"model: runs at {env.corner}: trim {n_trim} whole-clock transients ({c1 - c0:.1f} CPU s; each "
          f"command bench trims for itself), block runs {counts['dc']} .dc and {counts['ring_transients']} "
          f"ring transients ({c2 - c1:.1f} CPU s), {len(F_POINTS)} whole-clock transients ({c3 - c2:.1f} "
          f"CPU s); {c3 - c0:.1f} CPU s and {time.time() - t_start:.0f} s in all")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m loutick.modelbench")
    p.add_argument("--corner", help="run outside signoff at this corner (a key of loutick.corners)")
    a = p.parse_args(argv)
    try:
        env = (spice.Environment.local(a.corner, dir=spice.ROOT / "build" / "runs" / f"model_{a.corner}")
               if a.corner else spice.Environment.from_env())
        bench_model(benches.Bench(env, "model"))
    except (spice.SimError, measure.MeasureError, model.ModelError, RuntimeError, KeyError, OSError,
            ValueError) as e:
        print(f"model: failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
