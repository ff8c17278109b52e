"""loutick's command benches, run by `signoff` once per corner (and the clock deck's post step).

    python3 -m loutick.benches tune|supply|startup|power     # under signoff: SIGNOFF_* set
    python3 -m loutick.benches tune --corner tt              # while designing: a local run folder
    python3 -m loutick.benches clock-post                    # reads clock.dat in $SIGNOFF_DIR
    python3 -m loutick.benches enfall-post                   # reads enfall.dat in $SIGNOFF_DIR
    python3 -m loutick.benches modes_restart-post            # and so on for each plain deck's post step
    python3 -m loutick.benches vctrl0 --corner tt            # outside CI (make vctrl0): VCTRL at 0 V
    python3 -m loutick.benches iring --corner ff_hot         # outside CI: IRING at VCTRL 0.5 V (lowend)
    python3 -m loutick.benches budget --corner tt            # outside CI (make budgets): block currents at 4 MHz

Every signoff command bench first trims the range code (loutick/trim.py: the architecture's rule) and
prints the code it used (vctrl0 and iring, outside CI, run at fixed codes). Each figure comes from
whole-circuit transients of ip/loutick.spice with the bench conventions of the architecture (VDD
through 1 Ohm, VCTRL through 10 kOhm, EN with 2 ns edges and RANGE held at its code from the operating
point on (set before the clock is enabled), each through 1 kOhm, IREF 1 uA with
50 MOhm beside it, CLKOUT into 100 fF). A simulation that fails makes the bench
exit non-zero. Benches share no results and write no cache: each trims for itself. Within one bench a
run is not repeated: the tune sweep takes the trim's two runs at the chosen code (Bench.freq keeps the
bench's own results by their stimulus and window).
"""
import argparse
import dataclasses
import os
import sys
from pathlib import Path
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from loutick import measure, spice, trim

VCTRL_LO = 0.5   # V, range_low's point
VCTRL_HI = 1.1   # V, range_high's point
T_EN = 0.5e-6    # EN rises here; bias and vtoi are settled by the operating point at t = 0
T0 = 2.5e-6      # frequency windows open here, 2 us after EN (the first edge comes within 0.9 us)
T1 = 7e-6        # and close here: 4 or more periods at 1 MHz
# The low end (range_low, and the sweep under 0.7 V) settles slowest: at 1 MHz, ff_hot, a period is
# still 1.7% off 5 us after EN (startup bench). Its window opens 5 us after EN and holds 4 periods
# at 0.5 MHz, so f(0.5 V) under 0.95 MHz is seen whole.
T0_SLOW = 5.5e-6
T1_SLOW = 13.5e-6
# Numerics of every whole-circuit run: with ngspice's default reltol (1e-3) and a 2 ns step, a step
# that spanned a CK edge sometimes left a divider latch in its other state (a runt or a missed toggle
# that a 0.05 ns step does not show; doc/design-notes.md, numerics). reltol 1e-4 and a 1 ns
# maximum step gave clean division at tt, ss_cold and ff_hot.
OPTIONS = ".option reltol=1e-4"
TMAX = "1n"
# Independent transients of one bench (the trim's two points of a code, the tune sweep, the supply
# bench's two other supplies) run side by side, each ngspice on one thread: at most this many at once.
# The figures do not depend on it; only the wall time does.
JOBS = 2


def settled_sources(vdd, vctrl, code):
    """VDD, VCTRL and RANGE at their levels from the operating point on, as SPICE lines."""
    b1, b0 = (code >> 1) & 1, code & 1
    return f"""
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VCTL vctl_s 0 {vctrl}
RCTL vctl_s vctrl 10k
VRG1 rg1_s 0 {b1 * vdd}
RRG1 rg1_s range1 1k
VRG0 rg0_s 0 {b0 * vdd}
RRG0 rg0_s range0 1k"""


def fixture(vdd, vctrl, code, en_wave):
    """The bench's sources and the top cell, as SPICE lines."""
    return settled_sources(vdd, vctrl, code) + f"""
VEN en_s 0 {en_wave}
REN en_s en 1k
IREF vdd iref 1u
RIREF vdd iref 50Meg
XDUT vdd 0 vctrl range1 range0 en iref clkout loutick
CL clkout 0 100f
{OPTIONS}
"""


def en_step(t_en, vdd):
    return f"pwl(0 0 {t_en} 0 {t_en + 2e-9} {vdd})"


class Bench:
    def __init__(self, env, name):
        self.env = env
        self.name = name
        self.count = 0
        self._lock = threading.Lock()
        self._freqs = {}     # (vctrl, code, vdd, t0, t1) -> (f, duty): this bench's own runs

    def _run_name(self, tag):
        with self._lock:
            self.count += 1
            return f"{self.name}_{self.count:02d}{tag}"

    def parallel(self, fn, items):
        """[fn(item) for item in items], up to JOBS at once; the first failure is raised."""
        items = list(items)
        with ThreadPoolExecutor(max_workers=max(1, min(JOBS, len(items)))) as pool:
            return list(pool.map(fn, items))

    def clock(self, vctrl, code, vdd=None, tstop=None, window=None, tag="", en=None, vectors=("v(clkout)",),
              timeout=None):
        """One transient; returns the Result."""
        vdd = self.env.vdd if vdd is None else vdd
        tstop = tstop or T1
        en = en or en_step(T_EN, vdd)
        run_name = self._run_name(tag)
        body = fixture(vdd, vctrl, code, en)
        control = [f"tran 2n {tstop} 0 {TMAX}"]
        return spice.run(self.env, run_name, body, control, list(vectors), timeout=timeout)

    def run_body(self, body, tstop, tag, vectors=("v(clkout)",), tmax=TMAX):
        """One transient of a fixture of the caller's own (sources and the top cell)."""
        run_name = self._run_name(tag)
        return spice.run(self.env, run_name, body, [f"tran 2n {tstop} 0 {tmax}"], list(vectors))

    def freq(self, vctrl, code, vdd=None, t0=T0, t1=T1):
        """CLKOUT frequency (MHz) and duty (%) at a fixed VCTRL and code, read over [t0, t1]. A stimulus
        and window that this bench has run already are not run again."""
        vdd_v = self.env.vdd if vdd is None else vdd
        key = (round(float(vctrl), 6), int(code), round(float(vdd_v), 6), t0, t1)
        with self._lock:
            if key in self._freqs:
                return self._freqs[key]
        r = self.clock(vctrl, code, vdd=vdd, tstop=t1)
        v = r.v["v(clkout)"]
        f = measure.frequency_mhz(r.t, v, vdd_v, t0, t1)
        duty = measure.duty_pct(r.t, v, vdd_v, t0, t1) if f > 0 else float("nan")
        with self._lock:
            self._freqs[key] = (f, duty)
        return f, duty

    def f_only(self, vctrl, code, vdd=None, slow=False):
        # the low end runs longer, so that a frequency under 0.95 MHz still shows whole periods
        if slow:
            return self.freq(vctrl, code, vdd, t0=T0_SLOW, t1=T1_SLOW)[0]
        return self.freq(vctrl, code, vdd)[0]

    def trim(self):
        """The range code (loutick/trim.py), from this bench's own runs: f(1.1 V) code by code from 00
        upward, and f(0.5 V) only where it can change the choice."""
        code, results = trim.trim(lambda c: self.f_only(VCTRL_HI, c),
                                  lambda c: self.f_only(VCTRL_LO, c, slow=True))
        for c in sorted(results):
            hi, lo = results[c]
            lo_text = (f"{lo:.3f} MHz" if lo is not None
                       else f"not simulated (f(1.1 V) under {trim.LIMIT_HI_MHZ} MHz)")
            print(f"trim code {c:02b}: f(1.1 V) {hi:.3f} MHz, f(0.5 V) {lo_text}")
        print(f"code = {code}")
        return code, results

    def vctrl_for(self, f_target, code, results, vdd=None, tol=0.01, tries=6):
        """VCTRL (V) that gives f_target (MHz) at this code and supply (the corner's by default): regula
        falsi (Illinois) on the tuning curve, starting from the trim's two points at this code. At
        another supply the trim's points are only the first estimates: every point tried is simulated
        at that supply, and the answer is one of them."""
        f_hi, f_lo = results[code]
        if f_lo is None or not (f_lo < f_target < f_hi):
            raise RuntimeError(f"{f_target} MHz lies outside the trim's {f_lo} to {f_hi} MHz at code {code}")
        same = vdd is None or abs(vdd - self.env.vdd) < 1e-9
        run_vdd = None if same else vdd
        lo, hi = [VCTRL_LO, f_lo], [VCTRL_HI, f_hi]
        side, best = 0, None
        for _ in range(tries):
            v = lo[0] + (f_target - lo[1]) * (hi[0] - lo[0]) / (hi[1] - lo[1])
            f = self.f_only(v, code, run_vdd, slow=f_target < 1.5)
            if best is None or abs(f - f_target) < abs(best[1] - f_target):
                best = (v, f)
            if abs(f - f_target) <= tol * f_target:
                break
            if f < f_target:
                lo = [v, f]
                if side == -1:          # the same end moved twice: halve the other's pull
                    hi[1] = f_target + 0.5 * (hi[1] - f_target)
                side = -1
            else:
                hi = [v, f]
                if side == 1:
                    lo[1] = f_target - 0.5 * (f_target - lo[1])
                side = 1
        print(f"vctrl for {f_target} MHz at code {code:02b}: {best[0]:.4f} V gives {best[1]:.4f} MHz")
        return best


def bench_tune(b):
    code, results = b.trim()
    vs = [round(VCTRL_LO + 0.05 * k, 3) for k in range(13)]
    points = b.parallel(lambda v: b.freq(v, code, t0=T0_SLOW, t1=T1_SLOW) if v < 0.7 else b.freq(v, code), vs)
    fs = [f for f, _ in points]
    duties = [d for _, d in points]
    for v, f, d in zip(vs, fs, duties):
        print(f"tune vctrl {v:.2f} V: {f:.4f} MHz, duty {d:.2f} %")
    kmin, kmax = measure.kvco(vs, fs)
    _, _, v0 = measure.intercept_v0(vs, fs)
    inband = [d for f, d in zip(fs, duties) if 1.0 <= f <= 4.0]
    if not inband:
        raise RuntimeError("no sweep point lies within 1 to 4 MHz: duty has nothing to judge")
    print(f"f_lo_mhz = {fs[0]:.4f}")
    print(f"f_hi_mhz = {fs[-1]:.4f}")
    print(f"kvco_min = {kmin:.4f}")
    print(f"kvco_max = {kmax:.4f}")
    print(f"duty_min_pct = {min(inband):.3f}")
    print(f"duty_max_pct = {max(inband):.3f}")
    print(f"v0_v = {v0:.4f}")


def bench_supply(b):
    code, results = b.trim()
    v, f180 = b.vctrl_for(2.0, code, results, vdd=1.80)
    f = {1.80: f180}
    f.update(zip((1.71, 1.89), b.parallel(lambda vdd: b.f_only(v, code, vdd), (1.71, 1.89))))
    for vdd in sorted(f):
        print(f"supply {vdd:.2f} V: {f[vdd]:.4f} MHz at vctrl {v:.4f} V")
    pushing = 100.0 * (max(f.values()) - min(f.values())) / f[1.80]
    print(f"pushing_pct = {pushing:.3f}")


def bench_startup(b):
    code, results = b.trim()
    v, _ = b.vctrl_for(1.0, code, results)
    vdd = b.env.vdd
    t_en, t_end = 10e-6, 22e-6   # EN low for 10 us, then the step; 12 us after it (7 periods at 1 MHz after 5 us)
    # independent runs at the same trimmed 1 MHz point, side by side: the EN step; power-up with EN tied to
    # VDD in 10 us and in 1 us (design review R13, R24); IREF arriving late (VDD settled, EN high, IREF from
    # IREF_LATE on); then two brown-outs, placed from the EN step's own CLKOUT (brownout_dips), so they
    # wait for it. Each run goes on T_REF (brown-outs BROWN_TAIL) past its window, so that settling and
    # pulses are judged against the settled frequency
    t_fast = PWRUP_FAST_RAMP * V_UP / vdd + T_JUDGE + T_REF
    runs = {"start": lambda: b.clock(v, code, tstop=t_end + T_REF, en=en_step(t_en, vdd), tag="_start"),
            "pwrup": lambda: b.run_body(fixture_powerup(vdd, v, code),
                                        PWRUP_RAMP * V_UP / vdd + T_JUDGE + T_REF, "_pwrup"),
            "fast": lambda: b.run_body(fixture_powerup(vdd, v, code, PWRUP_FAST_RAMP), t_fast, "_pwrupfast"),
            "irefl": lambda: b.run_body(fixture_iref_late(vdd, v, code), IREF_LATE + T_JUDGE + T_REF, "_irefl")}

    def brownout(level):
        rs = r["start"]
        t_dip = brownout_dips(rs.t, rs.v["v(clkout)"], vdd, t_en)[0 if level == "high" else 1]
        t_up = brownout_up(vdd, t_dip)
        res = b.run_body(fixture_brownout(vdd, v, code, t_en, t_dip), t_up + BROWN_TAIL, f"_brown{level}")
        into = brownout_phase(res.t, res.v["v(clkout)"], vdd, t_dip, level)
        return res, t_dip, t_up, into

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futs = {k: pool.submit(fn) for k, fn in runs.items()}
        r = {"start": futs["start"].result()}
        bfuts = {lv: pool.submit(brownout, lv) for lv in ("high", "low")}
        r.update({k: f.result() for k, f in futs.items()})
        brown = {lv: f.result() for lv, f in bfuts.items()}
    clk = r["start"].v["v(clkout)"]
    print(f"first_edge_us = {measure.first_edge_us(r['start'].t, clk, vdd, t_en, t_end):.4f}")
    print(f"settle_err_pct = {measure.settle_err_pct(r['start'].t, clk, vdd, t_en, t_end + T_REF):.4f}")
    edge, settle = powerup_figures(r["pwrup"].t, r["pwrup"].v["v(clkout)"], vdd)
    print(f"pwrup_edge_us = {edge:.4f}")
    print(f"pwrup_settle_pct = {settle:.4f}")
    xf, w, f = measure.shortest_pulse_xf(r["pwrup"].t, r["pwrup"].v["v(clkout)"], vdd, r["pwrup"].t[0])
    print(f"power-up in {PWRUP_RAMP * 1e6:g} us: shortest pulse {w * 1e9:.1f} ns, settled {f:.4f} MHz")
    print(f"pwrup_pulse_xf = {xf:.4f}")
    t, clk = r["fast"].t, r["fast"].v["v(clkout)"]
    t_up = PWRUP_FAST_RAMP * V_UP / vdd
    xf, w, f = measure.shortest_pulse_xf(t, clk, vdd, t[0])
    print(f"power-up in {PWRUP_FAST_RAMP * 1e6:g} us: shortest pulse {w * 1e9:.1f} ns, settled {f:.4f} MHz")
    print(f"pwrup_fast_edge_us = {measure.first_edge_us(t, clk, vdd, t_up, t_up + T_JUDGE):.4f}")
    print(f"pwrup_fast_pulse_xf = {xf:.4f}")
    edges, xfs = [], []
    for lv, (res, t_dip, t_up, into) in brown.items():
        clk = res.v["v(clkout)"]
        e = measure.first_edge_us(res.t, clk, vdd, t_up, t_up + T_JUDGE)
        xf, w, f = measure.shortest_pulse_xf(res.t, clk, vdd, t_up)
        print(f"brown-out in a {lv} pulse: dip at {t_dip * 1e6:.4f} us ({into * 1e9:.1f} ns into the pulse), "
              f"VDD back at {V_UP} V at {t_up * 1e6:.4f} us; first edge {e:.4f} us, shortest pulse "
              f"{w * 1e9:.1f} ns, settled {f:.4f} MHz, x f {xf:.4f}")
        edges.append(e)
        xfs.append(xf)
    edge, xf = brownout_worst(edges, xfs)
    print(f"brownout_edge_us = {edge:.4f}")
    print(f"brownout_pulse_xf = {xf:.4f}")
    t, clk = r["irefl"].t, r["irefl"].v["v(clkout)"]
    print(f"irefl_edge_us = {measure.first_edge_us(t, clk, vdd, IREF_LATE, IREF_LATE + T_JUDGE):.4f}")
    print(f"irefl_settle_pct = {measure.settle_err_pct(t, clk, vdd, IREF_LATE, IREF_LATE + T_JUDGE + T_REF):.4f}")


# Power-up (R13): VDD ramps from 0 to the corner's supply in PWRUP_RAMP; IREF (a current source from the
# block that makes it) ramps with VDD, and EN is tied to VDD through 1 kOhm. Time is counted from the
# instant VDD reaches V_UP, the specification's lowest supply. T_JUDGE: the start-up window of the
# startup rows (first edge, then every period from 5 us on, 7 periods at 1 MHz). T_REF: each run goes on
# that much longer, and every period from 5 us on is judged against the last four periods of the whole run,
# the settled frequency. Judged against the last four periods of the window itself, IREF arriving late read
# 1.4% at ff_hot while those periods were still 3.4% off the frequency the clock settled to 15 us later
# (design notes, IREF late).
PWRUP_RAMP = 10e-6
PWRUP_FAST_RAMP = 1e-6   # the fast power-up (R24): the pull's depth must not grow with the slew
V_UP = 1.71
T_JUDGE = 12e-6
T_REF = 15e-6
IREF_LATE = 5e-6     # IREF arrives 5 us after VDD and EN (a 100 ns ramp centred here)


def fixture_powerup(vdd, vctrl, code, ramp=PWRUP_RAMP):
    """VDD ramping from 0 in `ramp` with EN tied to it, IREF following it, VCTRL held (a loop filter's
    capacitor holds its level) and RANGE from a logic level that follows VDD."""
    b1, b0 = (code >> 1) & 1, code & 1
    return f"""
VDDS vdds 0 pwl(0 0 {ramp} {vdd})
RVDD vdds vdd 1
VCTL vctl_s 0 {vctrl}
RCTL vctl_s vctrl 10k
VRG1 rg1_s 0 pwl(0 0 {ramp} {b1 * vdd})
RRG1 rg1_s range1 1k
VRG0 rg0_s 0 pwl(0 0 {ramp} {b0 * vdd})
RRG0 rg0_s range0 1k
REN vdd en 1k
IREF vdd iref pwl(0 0 {ramp} 1u)
RIREF vdd iref 50Meg
XDUT vdd 0 vctrl range1 range0 en iref clkout loutick
CL clkout 0 100f
{OPTIONS}
"""


def fixture_iref_late(vdd, vctrl, code):
    """VDD settled and EN tied high from the start; IREF's 1 uA arrives at IREF_LATE.

    Before IREF arrives the ring runs slowly on what IREF's 50 MOhm lets through. Its operating point with
    EN high is the ring's unstable equilibrium (all three nodes at one level, 1.28 V at tt), and a transient
    without noise stays on it, so the ring would sit there until IREF's step disturbed it. .ic starts RING
    at VDD, as after any high phase, so the ring runs from the start as a real one, started by noise, does."""
    return settled_sources(vdd, vctrl, code) + f"""
REN vdd en 1k
IREF vdd iref pwl(0 0 {(IREF_LATE - 50e-9):.6g} 0 {(IREF_LATE + 50e-9):.6g} 1u)
RIREF vdd iref 50Meg
XDUT vdd 0 vctrl range1 range0 en iref clkout loutick
CL clkout 0 100f
.ic v(xdut.ring)={vdd}
{OPTIONS}
"""


# Brown-out (R24, R31): the start run's stimulus (VDD settled, EN stepping at t_en) with VDD dipping to
# BROWN_LEVEL for BROWN_LOW while the clock runs, through edges of BROWN_EDGE. EN, RANGE and IREF come from
# circuits on the same supply and dip with it in proportion; VCTRL, a loop filter's capacitor, holds.
# Before the dip the run is the start run itself, so the dip is placed from the start run's CLKOUT: in
# the middle of its first high pulse (and of the low pulse after it) that starts BROWN_AFTER or more after
# EN rises (settled within 2% by then: startup_settle), and the brown-out run checks from its own CLKOUT
# that the dip began inside a pulse of that level (brownout_phase).
BROWN_LEVEL = 0.4
BROWN_LOW = 1e-6
BROWN_EDGE = 50e-9
BROWN_AFTER = 6e-6
BROWN_TAIL = 15e-6     # each brown-out run goes on this long after VDD is back at V_UP


def brownout_points(vdd, t_dip):
    """[(t, VDD)] of the dip: VDD from t_dip down to BROWN_LEVEL, held BROWN_LOW, and back."""
    t1 = t_dip + BROWN_EDGE
    t2 = t1 + BROWN_LOW
    return [(t_dip, vdd), (t1, BROWN_LEVEL), (t2, BROWN_LEVEL), (t2 + BROWN_EDGE, vdd)]


def brownout_up(vdd, t_dip):
    """The instant VDD is back at V_UP after the dip (its rise is linear)."""
    t2 = t_dip + BROWN_EDGE + BROWN_LOW
    return t2 + BROWN_EDGE * (V_UP - BROWN_LEVEL) / (vdd - BROWN_LEVEL)


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def fixture_brownout(vdd, vctrl, code, t_en, t_dip):
    """The start run's stimulus, with VDD dipping at t_dip (after EN's step) and EN, RANGE and IREF
    following VDD in proportion."""
    if not t_dip > t_en + 2e-9:
        raise RuntimeError(f"the dip at {t_dip:.6g} s must come after EN's step at {t_en:.6g} s")
    dip = brownout_points(vdd, t_dip)
    scaled = lambda k: [(0.0, k * vdd)] + [(t, k * v) for t, v in dip]
    b1, b0 = (code >> 1) & 1, code & 1
    en = [(0.0, 0.0), (t_en, 0.0), (t_en + 2e-9, vdd)] + dip
    iref = [(t, v * 1e-6 / vdd) for t, v in scaled(1.0)]
    return f"""
VDDS vdds 0 {_pwl(scaled(1.0))}
RVDD vdds vdd 1
VCTL vctl_s 0 {vctrl}
RCTL vctl_s vctrl 10k
VRG1 rg1_s 0 {_pwl(scaled(b1))}
RRG1 rg1_s range1 1k
VRG0 rg0_s 0 {_pwl(scaled(b0))}
RRG0 rg0_s range0 1k
VEN en_s 0 {_pwl(en)}
REN en_s en 1k
IREF vdd iref {_pwl(iref)}
RIREF vdd iref 50Meg
XDUT vdd 0 vctrl range1 range0 en iref clkout loutick
CL clkout 0 100f
{OPTIONS}
"""


def brownout_dips(t, clk, vdd, t_en):
    """(t_high, t_low): dip instants in the middle of the start run's first high pulse that starts
    BROWN_AFTER or more after EN's step, and in the middle of the low pulse after it."""
    p0, p1, high = measure.pulses(t, clk, vdd)
    k = np.nonzero(high & (p0 >= t_en + BROWN_AFTER))[0]
    if k.size == 0 or k[0] + 1 >= p0.size:
        raise measure.MeasureError(f"the start run has no high pulse and low pulse after it from "
                                   f"{(t_en + BROWN_AFTER) * 1e6:.4g} us on: nothing to place the dips in")
    k = int(k[0])
    return 0.5 * (p0[k] + p1[k]), 0.5 * (p0[k + 1] + p1[k + 1])


def brownout_phase(t, clk, vdd, t_dip, level):
    """Check from the brown-out run's own CLKOUT that the dip at t_dip began inside a pulse of `level`
    ('high' or 'low') and at least a quarter of that pulse's width from either of its edges (the width
    read in the start run's periods before the dip)."""
    if level not in ("high", "low"):
        raise measure.MeasureError(f"level must be 'high' or 'low', got {level!r}")
    p0, p1, high = measure.pulses(t, clk, vdd)
    before = np.nonzero(p1 <= t_dip)[0]
    if before.size < 2:
        raise measure.MeasureError(f"fewer than two whole CLKOUT pulses before the dip at {t_dip * 1e6:.4g} us")
    last = int(before[-1])
    width = float(np.mean(p1[before[-2:]] - p0[before[-2:]]))
    edge = p1[last]                           # the last crossing before the dip
    inside_high = bool(not high[last])        # after a low pulse ends, CLKOUT is high
    if inside_high != (level == "high") or not 0.25 * width <= t_dip - edge <= 0.75 * width:
        raise measure.MeasureError(f"the dip at {t_dip * 1e6:.4f} us began {(t_dip - edge) * 1e9:.1f} ns after a "
                                   f"{'rise' if inside_high else 'fall'}, not inside a {level} pulse of "
                                   f"{width * 1e9:.1f} ns")
    return t_dip - edge


def brownout_worst(edges, xfs):
    """(latest first edge, shortest pulse x f) over the brown-out runs: the worse of each, run by run
    figures in the same order. A missing or non-numeric figure is an error."""
    e = np.asarray(edges, dtype=float)
    x = np.asarray(xfs, dtype=float)
    if e.size == 0 or e.shape != x.shape or not (np.all(np.isfinite(e)) and np.all(np.isfinite(x))):
        raise measure.MeasureError(f"brown-out figures {edges!r}, {xfs!r}: one finite pair a run expected")
    return float(e.max()), float(x.min())


def powerup_figures(t, clk, vdd):
    """(first edge in us, settling error in %) of a power-up run, both counted from the instant
    the ramping VDD reaches V_UP (PWRUP_RAMP * V_UP / vdd: the ramp is linear from 0)."""
    t_up = PWRUP_RAMP * V_UP / vdd
    t_end = t_up + T_JUDGE
    return (measure.first_edge_us(t, clk, vdd, t_up, t_end),
            measure.settle_err_pct(t, clk, vdd, t_up, t_end + T_REF))


def bench_power(b):
    code, results = b.trim()
    v, _ = b.vctrl_for(4.0, code, results)
    vdd = b.env.vdd
    r = b.clock(v, code, tstop=T1, tag="_power", vectors=("v(clkout)", "i(vdds)"))
    clk = r.v["v(clkout)"]
    edges = measure.crossings(r.t, clk, vdd / 2, "rise")
    edges = edges[edges >= T0]
    if len(edges) < 11:
        raise RuntimeError(f"only {len(edges)} rising edges after {T0 * 1e6} us: fewer than 10 periods to average")
    idd = -measure.average_ua(r.t, r.v["i(vdds)"], edges[0], edges[-1])
    print(f"power: {len(edges) - 1} periods at {measure.frequency_mhz(r.t, clk, vdd, T0, T1):.4f} MHz")
    print(f"idd_ua = {idd:.4f}")


def bench_clock(b):
    """The main job: the untrimmed clock at VCTRL 0.8 V, RANGE 01 (as benches/clock.sp), with its duty and
    supply current (VDD pin and IREF) over whole periods."""
    vdd = b.env.vdd
    r = b.clock(0.8, 1, tstop=T1, tag="_main", vectors=("v(clkout)", "i(vdds)"))
    clk = r.v["v(clkout)"]
    edges = measure.crossings(r.t, clk, vdd / 2, "rise")
    edges = edges[edges >= T0]
    if len(edges) < 5:
        raise RuntimeError(f"only {len(edges)} rising edges after {T0 * 1e6} us: the clock is not running")
    print(f"clock at {b.env.corner}, VCTRL 0.8 V, RANGE 01 (untrimmed), {len(edges) - 1} periods:")
    print(f"f_mhz = {measure.frequency_mhz(r.t, clk, vdd, T0, T1):.4f}")
    print(f"duty_pct = {measure.duty_pct(r.t, clk, vdd, T0, T1):.3f}")
    print(f"idd_ua = {-measure.average_ua(r.t, r.v['i(vdds)'], edges[0], edges[-1]):.4f}")


def clock_post(run_dir, vdd):
    """Reads clock.dat (written by benches/clock.sp) and prints f_mhz and swing_pct."""
    t, v = spice.read_dat(os.path.join(run_dir, "clock.dat"), ["v(clkout)"])
    clk = v["v(clkout)"]
    print(f"f_mhz = {measure.frequency_mhz(t, clk, vdd, T0, T1):.4f}")
    print(f"swing_pct = {measure.swing_pct(t, clk, vdd, T0, T1):.3f}")


# -- outside CI ---------------------------------------------------------------------------------------
VCTRL0_CODE = 0            # IRING is nil at VCTRL 0 V whatever the code: only the floor current runs
# 450 us: the slowest corner, ss_cold, turns at 15.1 kHz on the floor current (periods of 66 us;
# ip/bias.spice, make vctrl0), so the 400 us after VCTRL0_T0 hold 5 whole periods (tt 12)
VCTRL0_TSTOP = 450e-6
VCTRL0_T0 = 50e-6
VCTRL0_TIMEOUT = 3600      # s: a 450 us whole-circuit run at a 1 ns maximum step, 7 to 10 minutes


def bench_vctrl0(b):
    """The whole clock at VCTRL 0 V (an empty loop filter): the ring turns on the floor current alone.
    Prints f_khz (0 if CLKOUT makes fewer than two rises after VCTRL0_T0) and swing_pct."""
    vdd = b.env.vdd
    r = b.clock(0.0, VCTRL0_CODE, tstop=VCTRL0_TSTOP, tag="_vctrl0", timeout=VCTRL0_TIMEOUT)
    clk = r.v["v(clkout)"]
    n = measure.periods(r.t, clk, vdd, VCTRL0_T0, VCTRL0_TSTOP).size
    f = measure.frequency_mhz(r.t, clk, vdd, VCTRL0_T0, VCTRL0_TSTOP)
    print(f"vctrl0 at {b.env.corner}: code {VCTRL0_CODE:02b}, {n} periods from {VCTRL0_T0 * 1e6:g} to "
          f"{VCTRL0_TSTOP * 1e6:g} us")
    highs = measure.high_pulses(r.t, clk, vdd, VCTRL0_T0, VCTRL0_TSTOP)
    _, lows = measure.low_pulses(r.t, clk, vdd, VCTRL0_T0, VCTRL0_TSTOP)
    print(f"vctrl0: whole high pulses {np.round(highs * 1e6, 2).tolist()} us, "
          f"whole low pulses {np.round(lows * 1e6, 2).tolist()} us")
    print(f"f_khz = {f * 1e3:.3f}")
    print(f"swing_pct = {measure.swing_pct(r.t, clk, vdd, VCTRL0_T0, VCTRL0_TSTOP):.3f}")


IRING_VCTRL = (0.5, 0.55, 0.6, 0.65)


def probe_top(text):
    """The top cell with a 0 V source between vbn and the ring's VBN port (XRING's first port): its
    current is IRING + IFLOOR, all that the ring's NMOS diode takes (the Schmitt's gates take none)."""
    lines = text.splitlines()
    hits = [k for k, ln in enumerate(lines) if ln.split() and ln.split()[0].upper() == "XRING"]
    if len(hits) != 1:
        raise RuntimeError(f"the top cell has {len(hits)} XRING lines, expected one")
    parts = lines[hits[0]].split()
    if parts[1].lower() != "vbn":
        raise RuntimeError(f"XRING's first port is {parts[1]!r}, not vbn")
    parts[1] = "vbn_ring"
    lines[hits[0]] = " ".join(parts) + "\nVPRB vbn vbn_ring 0"
    return "\n".join(lines) + "\n"


def floor_probe_top(text):
    """probe_top's cell with a second 0 V source, VPFL, in bias's IFLOOR port (XBIAS's third port, on
    vbn): its current is the floor alone, so that a sweep reads IRING and IFLOOR apart."""
    text = probe_top(text)
    lines = text.splitlines()
    hits = [k for k, ln in enumerate(lines) if ln.split() and ln.split()[0].upper() == "XBIAS"]
    if len(hits) != 1:
        raise RuntimeError(f"the top cell has {len(hits)} XBIAS lines, expected one")
    parts = lines[hits[0]].split()
    if len(parts) < 4 or parts[3].lower() != "vbn":
        raise RuntimeError(f"XBIAS's third port is {parts[3] if len(parts) > 3 else None!r}, not vbn")
    parts[3] = "vbn_floor"
    lines[hits[0]] = " ".join(parts) + "\nVPFL vbn_floor vbn 0"
    return "\n".join(lines) + "\n"


def bench_iring(b):
    """Outside CI: the current into the ring's VBN port (IRING + IFLOOR) at the low end of the tuning
    sweep, every code, EN low (the parked ring's operating point; running, the diode sees the same
    current), for benches/lowend.sp's source."""
    top = b.env.dir / "loutick_probe.spice"
    top.write_text(probe_top(b.env.top.read_text()))
    env = dataclasses.replace(b.env, top=top)
    for code in (0, 1, 2, 3):
        body = fixture(env.vdd, IRING_VCTRL[0], code, "0")
        if "pwl" in body:
            raise RuntimeError("the probe's sources are not DC levels")
        lo, hi = IRING_VCTRL[0], IRING_VCTRL[-1]
        r = spice.run(env, f"iring_{code:02b}", body, [f"dc VCTL {lo} {hi} 0.05"], ["i(v.xdut.vprb)"])
        for v, i in zip(r.t, r.v["i(v.xdut.vprb)"]):
            print(f"iring at {env.corner}, code {code:02b}, VCTRL {v:.2f} V: {i * 1e9:.3f} nA")



# The plan's supply-current budgets at 4 MHz, tt (architecture, blocks), in uA; the ring's is at its 8 MHz,
# which is CLKOUT's 4 MHz. IREF's 1 uA is the bias block's input and is counted apart.
BUDGET_UA = {"bias": 0.5, "vtoi": 1.6, "ring": 2.0, "schmitt": 0.8, "div2": 1.7}
BUDGET_BLOCKS = {"XBIAS": "bias", "XVTOI": "vtoi", "XRING": "ring", "XSCHM": "schmitt", "XDIV2": "div2"}


def budget_top(text):
    """The top cell with each block's VDD port on a 0 V source of its own (VPBIAS .. VPDIV2), so that each
    block's supply current can be read. Every one of the five instance lines must name VDD once."""
    lines = text.splitlines()
    seen = set()
    for k, ln in enumerate(lines):
        parts = ln.split()
        if not parts or parts[0].upper() not in BUDGET_BLOCKS:
            continue
        block = BUDGET_BLOCKS[parts[0].upper()]
        if block in seen or parts.count("VDD") != 1:
            raise RuntimeError(f"{parts[0]}: expected one instance naming VDD once")
        seen.add(block)
        parts[parts.index("VDD")] = f"vdd_{block}"
        lines[k] = " ".join(parts) + f"\nVP{block.upper()} VDD vdd_{block} 0"
    if seen != set(BUDGET_UA):
        raise RuntimeError(f"the top cell lacks {sorted(set(BUDGET_UA) - seen)}")
    return "\n".join(lines) + "\n"


def bench_budget(b):
    """Outside CI (`make budgets`): each block's supply current at the trimmed 4 MHz point, averaged over
    whole CLKOUT periods, against the plan's budgets; with the pin's total (IREF included)."""
    code, results = b.trim()
    v, _ = b.vctrl_for(4.0, code, results)
    top = b.env.dir / "loutick_budget.spice"
    top.write_text(budget_top(b.env.top.read_text()))
    env = dataclasses.replace(b.env, top=top)
    probes = [f"i(v.xdut.vp{k})" for k in BUDGET_UA]
    r = Bench(env, "budget").clock(v, code, tstop=T1, tag="_split", vectors=["v(clkout)", "i(vdds)"] + probes)
    clk = r.v["v(clkout)"]
    edges = measure.crossings(r.t, clk, env.vdd / 2, "rise")
    edges = edges[edges >= T0]
    if len(edges) < 11:
        raise RuntimeError(f"only {len(edges)} rising edges after {T0 * 1e6} us: fewer than 10 periods to average")
    print(f"budget at {env.corner}: code {code:02b}, VCTRL {v:.4f} V, "
          f"{measure.frequency_mhz(r.t, clk, env.vdd, T0, T1):.4f} MHz")
    for k, p in zip(BUDGET_UA, probes):
        i = measure.average_ua(r.t, r.v[p], edges[0], edges[-1])
        verdict = ("within" if i <= BUDGET_UA[k] else "OVER") if env.corner == "tt" else "set at tt only"
        print(f"{k}_ua = {i:.4f}   (budget {BUDGET_UA[k]} uA at tt: {verdict})")
    print(f"idd_ua = {-measure.average_ua(r.t, r.v['i(vdds)'], edges[0], edges[-1]):.4f}")

# -- enfall: EN falling across the CK fall that closes the EN latch (design review R12) -------------
# benches/enfall.sp: div2 copies c00 .. c30, EN's 50% point at ENFALL_T0 + ENFALL_STEP*k (k = 0 .. 30),
# across the CK fall at the div2 pin near ENFALL_CKF; every copy saw the same CK and the same EN rise.
ENFALL_COPIES = 31
ENFALL_STEP = 0.1e-9
ENFALL_T0 = 584.8e-9      # copy c00's EN 50% point (benches/enfall.sp), about 0.4 ns before the CK fall
ENFALL_CKF = 585e-9       # near the decisive CK fall at the div2 pin (found in the data within 10 ns)
ENFALL_FRUN = (100e-9, 560e-9)   # CLKOUT runs here, before EN falls: its frequency


def enfall_offsets():
    return [ENFALL_T0 + ENFALL_STEP * k for k in range(ENFALL_COPIES)]


def enfall_figures(t, outs, ck, vdd):
    """From the copies' CLKOUT waveforms (a list, in copy order) and one copy's CK: a list of per-copy
    (EN fall time, number of whole high pulses after it, shortest one x f or None, highest level after
    the last fall in % of VDD), and (min_high_xf, after_max_pct) over the copies.

    The sweep must straddle the latch's decision: the earliest copy takes EN before the master loads
    (no whole high pulse after EN's fall) and the latest takes it after (one whole pulse); otherwise the
    sweep missed the instant that decides, and that is an error, not a pass."""
    if len(outs) != ENFALL_COPIES:
        raise measure.MeasureError(f"{len(outs)} CLKOUT waveforms, expected {ENFALL_COPIES}")
    ckf = measure.crossings(t, ck, 0.5 * vdd, "fall")
    near = ckf[np.abs(ckf - ENFALL_CKF) < 10e-9]
    if near.size != 1:
        raise measure.MeasureError(f"no single CK fall within 10 ns of {ENFALL_CKF * 1e9:.1f} ns")
    rows = []
    for t_en, out in zip(enfall_offsets(), outs):
        f = measure.frequency_mhz(t, out, vdd, *ENFALL_FRUN) * 1e6
        if f <= 0:
            raise measure.MeasureError(f"EN at {t_en * 1e9:.2f} ns: CLKOUT is not running before EN falls")
        widths = measure.high_pulses(t, out, vdd, t_en - 1e-9, t[-1])
        falls = measure.crossings(t, out, 0.5 * vdd, "fall")
        if falls.size == 0:
            raise measure.MeasureError(f"EN at {t_en * 1e9:.2f} ns: CLKOUT never falls")
        after = measure.highest_after_pct(t, out, vdd, falls[-1] + 5e-9)
        xf = float(widths.min() * f) if widths.size else None
        rows.append((t_en - near[0], widths.size, xf, after))
    if rows[0][1] != 0 or rows[-1][1] == 0:
        raise measure.MeasureError(
            f"the sweep does not straddle the latch's decision: {rows[0][1]} pulse(s) after EN's fall "
            f"at {rows[0][0] * 1e9:+.2f} ns and {rows[-1][1]} at {rows[-1][0] * 1e9:+.2f} ns from the CK fall")
    xfs = [r[2] for r in rows if r[2] is not None]
    return rows, min(xfs), max(r[3] for r in rows)


def enfall_post(run_dir, vdd):
    """Reads enfall.dat (benches/enfall.sp) and prints min_high_xf and after_max_pct."""
    names = [f"v(out_c{k:02d})" for k in range(ENFALL_COPIES)]
    t, v = spice.read_dat(os.path.join(run_dir, "enfall.dat"), names + ["v(ck_c00)"])
    rows, xf, after = enfall_figures(t, [v[n] for n in names], v["v(ck_c00)"], vdd)
    for d, n, x, a in rows:
        pulse = f"shortest x f {x:.4f}" if x is not None else "no pulse (EN taken before the master loads)"
        print(f"enfall: EN falls {d * 1e9:+.2f} ns from the CK fall: {n} whole pulse(s), {pulse}; "
              f"after the last fall {a:.2f} % of VDD")
    print(f"min_high_xf = {xf:.4f}")
    print(f"after_max_pct = {after:.3f}")


# -- modes_restart (design review R15) ----------------------------------------------------------------
RESTART_LOWS = (20e-9, 200e-9, 2e-6)   # EN low intervals of benches/modes_restart.sp, in order
RESTART_STEADY0 = 2.5e-6               # f is read from here to the first EN fall


def restart_figures(t, clk, en, enq, vdd):
    """(f in MHz, per-rest notes, restart_min_xf). Every EN low of RESTART_LOWS must be there, in
    order and to within 5 ns of its length; each rest of 200 ns or more must have parked the clock
    (ENQ under 10% of VDD, no CLKOUT rise while EN is low), or the case was not run."""
    en_r = measure.crossings(t, en, 0.5 * vdd, "rise")
    en_f = measure.crossings(t, en, 0.5 * vdd, "fall")
    n = len(RESTART_LOWS)
    if en_r.size != n + 1 or en_f.size != n or not np.all(en_f > en_r[:-1]):
        raise measure.MeasureError(f"EN rose {en_r.size} and fell {en_f.size} times, expected {n + 1} "
                                   f"and {n}: the deck's stops did not all come (has CLKOUT stopped?)")
    lows = en_r[1:] - en_f
    for want, got in zip(RESTART_LOWS, lows):
        if abs(got - want) > 5e-9:
            raise measure.MeasureError(f"an EN low of {got * 1e9:.1f} ns where {want * 1e9:.0f} ns was due")
    f = measure.frequency_mhz(t, clk, vdd, RESTART_STEADY0, en_f[0])
    if measure.periods(t, clk, vdd, RESTART_STEADY0, en_f[0]).size < 2:
        raise measure.MeasureError("fewer than 2 steady CLKOUT periods before the first EN fall")
    rises = measure.crossings(t, clk, 0.5 * vdd, "rise")
    notes = []
    for want, a, b in zip(RESTART_LOWS, en_f, en_r[1:]):
        enq_min = float(enq[(t >= a) & (t <= b + 5e-9)].min()) / vdd * 100
        stopped = not np.any((rises > a) & (rises < b))
        if want >= 200e-9 and (enq_min > 10 or not stopped):
            raise measure.MeasureError(f"the {want * 1e9:.0f} ns rest at {a * 1e6:.3f} us did not park "
                                       f"the clock (ENQ down to {enq_min:.1f} % of VDD)")
        notes.append((want, a, enq_min))
    highs, lows_ = measure.restart_pulses(t, clk, vdd, en_r, t[-1])
    widths = np.concatenate((highs, lows_))
    if widths.size == 0:
        raise measure.MeasureError("no whole CLKOUT pulse after EN's first rise")
    return f, notes, float(widths.min()) * f * 1e6, highs, lows_


def modes_restart_post(run_dir, vdd):
    t, v = spice.read_dat(os.path.join(run_dir, "restart.dat"),
                          ["v(clkout)", "v(en)", "v(vdds)", "v(xdut.enq)"])
    f, notes, xf, highs, lows = restart_figures(t, v["v(clkout)"], v["v(en)"], v["v(xdut.enq)"], vdd)
    print(f"restart: steady f {f:.4f} MHz")
    for want, a, enq_min in notes:
        print(f"restart: EN low {want * 1e9:.0f} ns from {a * 1e6:.4f} us, ENQ down to {enq_min:.1f} % of VDD")
    print(f"restart: {highs.size} high pulses, shortest {highs.min() * 1e9:.2f} ns; {lows.size} low pulses, "
          f"shortest {lows.min() * 1e9:.2f} ns")
    clk = v["v(clkout)"]
    en_r = measure.crossings(t, v["v(en)"], 0.5 * vdd, "rise")
    for a in en_r:
        first = measure.high_pulses(t, clk, vdd, a, t[-1])
        if first.size:
            print(f"restart: EN rise at {a * 1e6:.4f} us: first high pulse {first[0] * 1e9:.1f} ns, "
                  f"x f = {first[0] * f * 1e6:.4f}")
    print(f"restart_min_xf = {xf:.4f}")


# -- modes_rails (design review R14, R26) -------------------------------------------------------------
# benches/modes_rails.sp runs one copy of the clock eight times in one ngspice run (alterparam, reset), one
# code a run: first with VCTRL at VDD, writing rails<code>.dat (time, CLKOUT, CK, RANGE1, RANGE0), then with
# VCTRL at 1.1 V, writing rails_mid<code>.dat (the same and VCTRL). Each VDD window opens 0.5 us after EN
# and closes at the run's end: long enough for 20 CLKOUT periods or more at the slowest corner (ss_cold),
# so a shorter run for a faster code. rails_fmax_ratio reads both runs of a code from RAILS_RATIO_T0 on,
# 2 us after EN as every frequency window of the benches.
RAILS_T0 = 1.0e-6
RAILS_TSTOP = (10.3e-6, 7.3e-6, 5.3e-6, 4.0e-6)   # as the deck's tran lines, codes 00 to 11
RAILS_VECTORS = ["v(clkout)", "v(xdut.ck)", "v(range1)", "v(range0)"]
RAILS_MIN_PERIODS = 20
RAILS_MID_VCTRL = 1.1                              # V, the top of the tuning range
RAILS_MID_TSTOP = (6.2e-6, 5.0e-6, 5.0e-6, 5.0e-6)  # as the deck's tran lines of the 1.1 V runs
RAILS_MID_VECTORS = RAILS_VECTORS + ["v(vctrl)"]
RAILS_RATIO_T0 = 2.5e-6
RAILS_RATIO_MIN_PERIODS = 2                        # whole periods each run must hold for the ratio


def rails_window(code):
    return RAILS_T0, RAILS_TSTOP[code]


def rails_check_code(t, rg1, rg0, code, vdd, t0=None, t1=None):
    """The run's RANGE1 and RANGE0 over its window (the VDD run's, unless given) are the code's (an
    alterparam that did not take would run another code unseen): each pin within 10% of VDD of its
    level, else an error."""
    if t0 is None or t1 is None:
        t0, t1 = rails_window(code)
    sel = (np.asarray(t) >= t0) & (np.asarray(t) <= t1)
    if not np.any(sel):
        raise measure.MeasureError(f"code {code:02b}: no sample inside its window")
    for pin, wave, bit in (("RANGE1", rg1, (code >> 1) & 1), ("RANGE0", rg0, code & 1)):
        w = np.asarray(wave, dtype=float)[sel]
        if not np.all(np.isfinite(w)) or np.max(np.abs(w - bit * vdd)) > 0.1 * vdd:
            raise measure.MeasureError(f"code {code:02b}: {pin} is not at {bit * vdd:g} V in the run: "
                                       "the run's code is not the one it is read as")


def rails_figures(runs, vdd):
    """runs: four (t, CLKOUT, CK) waveforms, codes 00 to 11 in order, each read over rails_window(code).
    Per code (f MHz, swing %, ratio, periods, edge error), and (f_min, swing_min, ratio_min, ratio_max,
    edge_err_max). The edge error is |CK rises - 2 x CLKOUT periods| over the whole periods counted
    (ratio x n - 2n; with no whole period, the CK rises in the window): one CK edge too many or too few
    reads 1 however many periods the window holds."""
    if len(runs) != 4:
        raise measure.MeasureError("four runs (codes 00 to 11) expected")
    rows = []
    for code, (t, out, ck) in enumerate(runs):
        w = rails_window(code)
        f = measure.frequency_mhz(t, out, vdd, *w)
        sw = measure.swing_pct(t, out, vdd, *w)
        ratio, n = measure.divide_ratio(t, ck, out, vdd, *w)
        err = abs(ratio * n - 2 * n) if n else ratio
        rows.append((f, sw, ratio, n, float(round(err))))
    return rows, (min(r[0] for r in rows), min(r[1] for r in rows),
                  min(r[2] for r in rows), max(r[2] for r in rows), max(r[4] for r in rows))


def rails_check_vctrl(t, vctrl, code, want, t1):
    """The 1.1 V run of `code` had VCTRL at `want` over [RAILS_RATIO_T0, t1] (an alterparam that did not
    take would leave it at VDD): every sample within 2% of it, else an error."""
    t = np.asarray(t, dtype=float)
    w = np.asarray(vctrl, dtype=float)[(t >= RAILS_RATIO_T0) & (t <= t1)]
    if w.size == 0 or not np.all(np.isfinite(w)):
        raise measure.MeasureError(f"code {code:02b}: no usable VCTRL sample in the 1.1 V run's window")
    if np.max(np.abs(w - want)) > 0.02 * want:
        raise measure.MeasureError(f"code {code:02b}: VCTRL is {w.min():.4g} to {w.max():.4g} V in the run read "
                                   f"as {want:g} V")


def rails_fmax_ratios(runs, mids, vdd):
    """runs, mids: four (t, CLKOUT) waveforms each, codes 00 to 11 in order, VCTRL at VDD and at 1.1 V.
    Per code (f at VDD in MHz, f at 1.1 V in MHz, their ratio), and the greatest ratio. Each frequency is
    read from RAILS_RATIO_T0 to its run's end and needs RAILS_RATIO_MIN_PERIODS whole periods there: a run
    with fewer (a stopped clock) leaves the ratio undefined, and that is an error, not a figure."""
    if len(runs) != 4 or len(mids) != 4:
        raise measure.MeasureError("four runs at VDD and four at 1.1 V (codes 00 to 11) expected")
    rows = []
    for code, ((t, out), (tm, outm)) in enumerate(zip(runs, mids)):
        f = []
        for label, (tt_, w, t1) in (("VDD", (t, out, RAILS_TSTOP[code])),
                                    ("1.1 V", (tm, outm, RAILS_MID_TSTOP[code]))):
            n = measure.periods(tt_, w, vdd, RAILS_RATIO_T0, t1).size
            if n < RAILS_RATIO_MIN_PERIODS:
                raise measure.MeasureError(f"code {code:02b}, VCTRL at {label}: {n} whole CLKOUT period(s) from "
                                           f"{RAILS_RATIO_T0 * 1e6:g} to {t1 * 1e6:g} us, fewer than "
                                           f"{RAILS_RATIO_MIN_PERIODS}: no frequency for the ratio")
            f.append(measure.frequency_mhz(tt_, w, vdd, RAILS_RATIO_T0, t1))
        rows.append((f[0], f[1], f[0] / f[1]))
    return rows, max(r[2] for r in rows)


def modes_rails_post(run_dir, vdd):
    runs, mids = [], []
    for code in range(4):
        t, v = spice.read_dat(os.path.join(run_dir, f"rails{code}.dat"), RAILS_VECTORS)
        rails_check_code(t, v["v(range1)"], v["v(range0)"], code, vdd)
        runs.append((t, v["v(clkout)"], v["v(xdut.ck)"]))
    rows, (fmin, swmin, rmin, rmax, emax) = rails_figures(runs, vdd)
    for code, (f, sw, ratio, n, err) in enumerate(rows):
        w = rails_window(code)
        print(f"rails: code {code:02b}, VCTRL at VDD: {f:.4f} MHz, swing {sw:.2f} %, "
              f"{ratio:.4f} CK edges per CLKOUT period over {n} periods in {w[0] * 1e6:g} to "
              f"{w[1] * 1e6:g} us, {err:.0f} CK edge(s) off")
        if 0 < n < RAILS_MIN_PERIODS:
            print(f"rails: note: code {code:02b} counted {n} whole periods, fewer than {RAILS_MIN_PERIODS}")
    print(f"rails_f_min_mhz = {fmin:.4f}")
    print(f"rails_swing_min_pct = {swmin:.3f}")
    print(f"rails_ratio_min = {rmin:.4f}")
    print(f"rails_ratio_max = {rmax:.4f}")
    print(f"rails_edge_err = {emax:.0f}")
    for code in range(4):
        t, v = spice.read_dat(os.path.join(run_dir, f"rails_mid{code}.dat"), RAILS_MID_VECTORS)
        rails_check_code(t, v["v(range1)"], v["v(range0)"], code, vdd, RAILS_RATIO_T0, RAILS_MID_TSTOP[code])
        rails_check_vctrl(t, v["v(vctrl)"], code, RAILS_MID_VCTRL, RAILS_MID_TSTOP[code])
        mids.append((t, v["v(clkout)"]))
    ratios, worst = rails_fmax_ratios([(t, out) for t, out, _ in runs], mids, vdd)
    for code, (f_hi, f_mid, r) in enumerate(ratios):
        print(f"rails: code {code:02b}, from {RAILS_RATIO_T0 * 1e6:g} us: {f_hi:.4f} MHz at VDD, {f_mid:.4f} MHz at "
              f"{RAILS_MID_VCTRL:g} V, ratio {r:.4f}")
    print(f"rails_fmax_ratio = {worst:.4f}")


# -- modes_ripple (design review R16) -----------------------------------------------------------------
# benches/modes_ripple.sp runs one copy of the clock three times in one ngspice run (alterparam, reset):
# VDD static at vdd - 30 mV (lo), at vdd + 30 mV (hi), and vdd + 30 mV sin(2 pi RIPPLE_F t) (rp); each
# writes ripple_<run>.dat (time, CLKOUT, VDD at the cell).
RIPPLE_A = 0.03          # V, as the deck's ripa
RIPPLE_F = 0.62e6        # Hz, as its ripf
RIPPLE_RUNS = ("lo", "hi", "rp")
RIPPLE_VECTORS = ["v(clkout)", "v(vdd)"]
RIPPLE_WINDOW = (5e-6, 16.5e-6)   # as the deck: 4.5 us after EN, 8 whole periods down to 0.78 MHz (ss_cold)
RIPPLE_MIN_PERIODS = 8
RIPPLE_MAX_GAP = 0.45    # widest gap between the periods' start phases on the ripple, in cycles
RIPPLE_SUPPLY_TOL = 0.1  # the supply seen in a run: offset and ripple amplitude within 10% of RIPPLE_A


def ripple_phase_gap(starts, f_rip):
    """Widest gap (in ripple cycles, 0 to 1) between the ripple phases at the given times."""
    s = np.asarray(starts, dtype=float)
    if s.size == 0:
        raise measure.MeasureError("no period starts to place on the ripple")
    ph = np.sort(np.mod(s * f_rip, 1.0))
    gaps = np.diff(np.concatenate((ph, [ph[0] + 1.0])))
    return float(gaps.max())


def ripple_check_phases(starts, f_rip):
    """The widest phase gap; an error when it is near half a cycle or more (two phases half a cycle apart, or
    one, leave the sinusoid of ripple_fit_pp undetermined: CLKOUT is at or near a harmonic)."""
    gap = ripple_phase_gap(starts, f_rip)
    if gap > RIPPLE_MAX_GAP:
        raise measure.MeasureError(f"the periods meet the ripple at too few phases (widest gap {gap:.2f} "
                                   f"of a cycle): CLKOUT is near a harmonic of the ripple")
    return gap


def ripple_fit_pp(starts, pers, f_rip):
    """Peak-to-peak (s) of the sinusoid T = T0 + a cos(2 pi phi) + b sin(2 pi phi) fitted to the periods
    against the ripple's phase phi at each period's start. To first order in a small ripple a period's
    change is a linear functional of the ripple over that period, so it is such a sinusoid of phi; the
    fit finds its extremes even where no period started at them."""
    s = np.asarray(starts, dtype=float)
    p = np.asarray(pers, dtype=float)
    if s.size != p.size or s.size < 4:
        raise measure.MeasureError("a ripple fit needs four or more periods with their start times")
    ph = 2 * np.pi * np.mod(s * f_rip, 1.0)
    a = np.column_stack((np.ones_like(ph), np.cos(ph), np.sin(ph)))
    coef, *_ = np.linalg.lstsq(a, p, rcond=None)
    return 2.0 * float(np.hypot(coef[1], coef[2]))


def ripple_supply(t, vsup, f_rip):
    """(mean, amplitude at f_rip) of the cell's VDD over RIPPLE_WINDOW, amplitude by a least-squares
    sinusoid of the ripple's frequency."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(vsup, dtype=float)
    sel = (t >= RIPPLE_WINDOW[0]) & (t <= RIPPLE_WINDOW[1])
    if np.count_nonzero(sel) < 4 or not np.all(np.isfinite(v[sel])):
        raise measure.MeasureError("no usable VDD samples inside the ripple window")
    ts, vs = t[sel], v[sel]
    ph = 2 * np.pi * f_rip * ts
    a = np.column_stack((np.ones_like(ts), np.cos(ph), np.sin(ph)))
    coef, *_ = np.linalg.lstsq(a, vs, rcond=None)
    return float(coef[0]), float(np.hypot(coef[1], coef[2]))


def ripple_check_supply(run, t, vsup, vdd, f_rip):
    """Each run saw the supply it is read as (an alterparam that did not take would leave, say, the
    ripple run static): lo at vdd - RIPPLE_A, hi at vdd + RIPPLE_A, rp at vdd with RIPPLE_A of ripple
    at f_rip, each within RIPPLE_SUPPLY_TOL x RIPPLE_A (the 1 Ohm supply resistor drops microvolts)."""
    mean, amp = ripple_supply(t, vsup, f_rip)
    want = {"lo": (vdd - RIPPLE_A, 0.0), "hi": (vdd + RIPPLE_A, 0.0), "rp": (vdd, RIPPLE_A)}[run]
    tol = RIPPLE_SUPPLY_TOL * RIPPLE_A
    if abs(mean - want[0]) > tol or abs(amp - want[1]) > tol:
        raise measure.MeasureError(f"run {run}: VDD {mean:.4f} V with {amp * 1e3:.1f} mV at "
                                   f"{f_rip / 1e6:g} MHz, not {want[0]:.4f} V with {want[1] * 1e3:.0f} mV")
    return mean, amp


def ripple_figures(lo, hi, rp, f_rip, vdd):
    """From the static runs lo, hi and the ripple run rp, each a (t, CLKOUT) pair, and the ripple's
    frequency: (static_pct, ripple_spread_pct, ripple_ratio, floor_pct, gap, raw_pct, fit_pct). The
    ripple run's spread is the larger of its periods' own max - min and the fitted sinusoid's peak to
    peak (so periods that miss the ripple's worst phase cannot hide it); periods that meet the ripple
    at too few phases (CLKOUT near a harmonic of the ripple) cannot give it: an error."""
    w = RIPPLE_WINDOW
    t_lo, sp_lo = measure.period_stats(*lo, vdd, *w, min_periods=RIPPLE_MIN_PERIODS)
    t_hi, sp_hi = measure.period_stats(*hi, vdd, *w, min_periods=RIPPLE_MIN_PERIODS)
    static = abs(t_lo - t_hi) / (0.5 * (t_lo + t_hi)) * 100.0
    if static <= 0:
        raise measure.MeasureError("no static period change at all: the ratio has no denominator")
    mean, raw = measure.period_stats(*rp, vdd, *w, min_periods=RIPPLE_MIN_PERIODS)
    r = measure.crossings(rp[0], rp[1], 0.5 * vdd, "rise")
    r = r[(r >= w[0]) & (r <= w[1])]
    gap = ripple_check_phases(r[:-1], f_rip)
    fit = ripple_fit_pp(r[:-1], np.diff(r), f_rip) / mean * 100.0
    spread = max(raw, fit)
    return static, spread, spread / static, max(sp_lo, sp_hi), gap, raw, fit


def modes_ripple_post(run_dir, vdd):
    waves = {}
    for run in RIPPLE_RUNS:
        t, v = spice.read_dat(os.path.join(run_dir, f"ripple_{run}.dat"), RIPPLE_VECTORS)
        mean, amp = ripple_check_supply(run, t, v["v(vdd)"], vdd, RIPPLE_F)
        print(f"ripple: run {run}: VDD at the cell {mean:.4f} V, {amp * 1e3:.2f} mV at {RIPPLE_F / 1e6:g} MHz")
        waves[run] = (t, v["v(clkout)"])
    static, spread, ratio, floor, gap, raw, fit = ripple_figures(waves["lo"], waves["hi"], waves["rp"],
                                                                 RIPPLE_F, vdd)
    w = RIPPLE_WINDOW
    print(f"ripple: {RIPPLE_A * 1e3:.0f} mV at {RIPPLE_F / 1e6:g} MHz, periods from {w[0] * 1e6:g} to "
          f"{w[1] * 1e6:g} us; static runs' own period spread {floor:.4f} % (the numerical floor and any "
          f"settling left)")
    print(f"ripple: widest phase gap {gap:.2f} cycle; periods' max - min {raw:.4f} %, fitted sinusoid "
          f"{fit:.4f} % peak to peak")
    if static < 3 * floor:
        print("ripple: note: the static change is under 3 times the numerical floor")
    print(f"static_pct = {static:.4f}")
    print(f"ripple_spread_pct = {spread:.4f}")
    print(f"ripple_ratio = {ratio:.4f}")


# -- modes_range (design review R27, R31) ------------------------------------------------------------
# benches/modes_range.sp: one transient a corner, RANGE starting at RANGE_SEQ[0] and changing to each next
# code at RANGE_EDGES (as the deck's PWL sources), to RANGE_TSTOP; range.dat holds time, CLKOUT, CK and the
# RANGE pins. The post finds the changes in the data and checks them against this schedule.
RANGE_SEQ = (0b11, 0b00, 0b01, 0b10, 0b11, 0b10, 0b01, 0b00, 0b11)
RANGE_EDGES = (3.0e-6, 9.3e-6, 14.3e-6, 18.5e-6, 22.1e-6, 27.2e-6, 33.6e-6, 41.9e-6)
RANGE_TSTOP = 46.1e-6
RANGE_VECTORS = ["v(clkout)", "v(xdut.ck)", "v(range1)", "v(range0)"]
RANGE_EDGE_TOL = 20e-9       # a found change within this of its scheduled time (2 ns edges through 1 kOhm)
RANGE_SETTLE_AFTER = 2e-6    # range_step_settle judges periods from here after each change
RANGE_REF_PERIODS = 2        # a code's settled frequency: the last periods of its last segment


def range_check_schedule(first, changes, seq=RANGE_SEQ, edges=RANGE_EDGES, tol=RANGE_EDGE_TOL):
    """The run's codes and change times are the schedule's (a run that went another way would be read
    as this one): else an error."""
    got = [first] + [c[2] for c in changes]
    if got != list(seq) or any(c[1] != s for c, s in zip(changes, seq)):
        raise measure.MeasureError("the run's codes are " + " ".join(f"{c:02b}" for c in got) +
                                   ", not the schedule's " + " ".join(f"{c:02b}" for c in seq))
    for (e, _, _), want in zip(changes, edges):
        if abs(e - want) > tol:
            raise measure.MeasureError(f"a change at {e * 1e6:.4f} us where the schedule has {want * 1e6:g} us")


def modes_range_post(run_dir, vdd):
    t, v = spice.read_dat(os.path.join(run_dir, "range.dat"), RANGE_VECTORS)
    first, changes = measure.code_changes(t, v["v(range1)"], v["v(range0)"], vdd)
    range_check_schedule(first, changes)
    rows, pulse, settle, div_err, settled = measure.range_step_figures(
        t, v["v(clkout)"], v["v(xdut.ck)"], changes, vdd, RANGE_SETTLE_AFTER, RANGE_REF_PERIODS)
    print("range: settled CLKOUT " + ", ".join(f"code {c:02b} {settled[c]:.4f} MHz" for c in sorted(settled)))
    for e, a, b, xf, err in rows:
        print(f"range: {a:02b} -> {b:02b} at {e * 1e6:.3f} us: shortest pulse x faster f {xf:.4f}, "
              f"worst period from {RANGE_SETTLE_AFTER * 1e6:g} us on {err:.3f} % off")
    print(f"range_step_pulse = {pulse:.4f}")
    print(f"range_step_settle_pct = {settle:.4f}")
    print(f"range_step_divide = {div_err:.0f}")


# -- lowend (design review R8, R21) -------------------------------------------------------------------
LOWEND_WINDOW = (1e-6, 40e-6)


def lowend_post(run_dir, vdd):
    t, v = spice.read_dat(os.path.join(run_dir, "lowend.dat"), ["v(ck)", "v(clkout)"])
    n_ck = measure.full_swing_rises(t, v["v(ck)"], vdd, *LOWEND_WINDOW)
    n_clk = measure.full_swing_rises(t, v["v(clkout)"], vdd, *LOWEND_WINDOW)
    f = measure.frequency_mhz(t, v["v(clkout)"], vdd, *LOWEND_WINDOW)
    print(f"lowend: CLKOUT {f:.4f} MHz over {LOWEND_WINDOW[0] * 1e6:g} to {LOWEND_WINDOW[1] * 1e6:g} us")
    print(f"ck_toggles = {n_ck}")
    print(f"clk_toggles = {n_clk}")


POSTS = {"clock-post": clock_post, "enfall-post": enfall_post, "modes_restart-post": modes_restart_post,
         "modes_rails-post": modes_rails_post, "modes_ripple-post": modes_ripple_post,
         "modes_range-post": modes_range_post,
         "lowend-post": lowend_post}
BENCHES = {"clock": bench_clock, "tune": bench_tune, "supply": bench_supply, "startup": bench_startup,
           "power": bench_power, "vctrl0": bench_vctrl0, "iring": bench_iring, "budget": bench_budget}


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m loutick.benches")
    p.add_argument("bench", choices=sorted(BENCHES) + sorted(POSTS))
    p.add_argument("--corner", help="run outside signoff at this corner (a key of loutick.corners)")
    p.add_argument("--ring", help="with --corner: this extracted ring (`signoff extract signoff/ring.toml ring` "
                                  "writes build/extracted/ring.spice) in place of ip/ring.spice")
    a = p.parse_args(argv)
    try:
        if a.bench in POSTS:
            run_dir = os.environ.get("SIGNOFF_DIR", ".")
            vdd = float(os.environ["SIGNOFF_VDD"])
            POSTS[a.bench](run_dir, vdd)
            return 0
        # a local run gets a folder of its own per bench, so benches can run side by side
        if a.corner:
            folder = spice.ROOT / "build" / "runs" / f"{a.bench}_{a.corner}"
            netlist = spice.join_netlist(a.ring, folder / "cells.spice") if a.ring else None
            env = spice.Environment.local(a.corner, dir=folder, netlist=netlist)
            print(f"view: {'ring extracted (' + a.ring + '), bias, vtoi, schmitt and div2 schematic' if a.ring else 'schematic: the five blocks of ip/, the ring without its wiring'}")
        elif a.ring:
            raise RuntimeError("--ring needs --corner: under signoff the configuration names the netlist")
        else:
            env = spice.Environment.from_env()
        BENCHES[a.bench](Bench(env, a.bench))
    except (spice.SimError, measure.MeasureError, RuntimeError, KeyError, OSError) as e:
        print(f"{a.bench}: failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
