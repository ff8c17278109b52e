"""loutick's command benches, run by `signoff` once per corner (and the clock deck's post step).

    python3 -m loutick.benches tune|supply|startup|power     # under signoff: SIGNOFF_* set
    python3 -m loutick.benches tune --corner tt              # while designing: a local run folder
    python3 -m loutick.benches clock-post                    # reads clock.dat in $SIGNOFF_DIR
    python3 -m loutick.benches enfall-post                   # reads enfall.dat in $SIGNOFF_DIR

Every bench first trims the range code (loutick/trim.py: the architecture's rule) and prints the code it
used. Each figure comes from whole-circuit transients of ip/loutick.spice with the bench conventions of
the architecture (VDD through 1 Ohm, VCTRL through 10 kOhm, EN and RANGE with 2 ns edges through
1 kOhm, IREF 1 uA with 50 MOhm beside it, CLKOUT into 100 fF). A simulation that fails makes the bench
exit non-zero; benches share no results and write no cache.
"""
import argparse
import os
import sys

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
# that a 0.05 ns step does not show; docs/design-notes.md, numerics). reltol 1e-4 and a 1 ns
# maximum step gave clean division at tt, ss_cold and ff_hot.
OPTIONS = ".option reltol=1e-4"
TMAX = "1n"


def fixture(vdd, vctrl, code, en_wave):
    """The bench's sources and the top cell, as SPICE lines."""
    b1, b0 = (code >> 1) & 1, code & 1
    return f"""
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VCTL vctl_s 0 {vctrl}
RCTL vctl_s vctrl 10k
VRG1 rg1_s 0 pwl(0 0 10n 0 12n {b1 * vdd})
RRG1 rg1_s range1 1k
VRG0 rg0_s 0 pwl(0 0 10n 0 12n {b0 * vdd})
RRG0 rg0_s range0 1k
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

    def clock(self, vctrl, code, vdd=None, tstop=None, window=None, tag="", en=None, vectors=("v(clkout)",)):
        """One transient; returns the Result."""
        vdd = self.env.vdd if vdd is None else vdd
        tstop = tstop or T1
        en = en or en_step(T_EN, vdd)
        self.count += 1
        run_name = f"{self.name}_{self.count:02d}{tag}"
        body = fixture(vdd, vctrl, code, en)
        control = [f"tran 2n {tstop} 0 {TMAX}"]
        return spice.run(self.env, run_name, body, control, list(vectors))

    def freq(self, vctrl, code, vdd=None, t0=T0, t1=T1):
        """CLKOUT frequency (MHz) and duty (%) at a fixed VCTRL and code, read over [t0, t1]."""
        vdd_v = self.env.vdd if vdd is None else vdd
        r = self.clock(vctrl, code, vdd=vdd, tstop=t1)
        v = r.v["v(clkout)"]
        f = measure.frequency_mhz(r.t, v, vdd_v, t0, t1)
        duty = measure.duty_pct(r.t, v, vdd_v, t0, t1) if f > 0 else float("nan")
        return f, duty

    def f_only(self, vctrl, code, vdd=None, slow=False):
        # the low end runs longer, so that a frequency under 0.95 MHz still shows whole periods
        if slow:
            return self.freq(vctrl, code, vdd, t0=T0_SLOW, t1=T1_SLOW)[0]
        return self.freq(vctrl, code, vdd)[0]

    def trim(self):
        def simulate(code):
            return (self.f_only(VCTRL_HI, code), self.f_only(VCTRL_LO, code, slow=True))
        code, results = trim.trim(simulate)
        for c in sorted(results):
            print(f"trim code {c:02b}: f(1.1 V) {results[c][0]:.3f} MHz, f(0.5 V) {results[c][1]:.3f} MHz")
        print(f"code = {code}")
        return code, results

    def vctrl_for(self, f_target, code, results, vdd=None, tol=0.01, tries=6):
        """VCTRL (V) that gives f_target (MHz) at this code: regula falsi on the tuning curve between
        0.5 and 1.1 V, starting from the trim's two points."""
        lo, hi = (VCTRL_LO, results[code][1]), (VCTRL_HI, results[code][0])
        if vdd is not None:
            lo = (VCTRL_LO, self.f_only(VCTRL_LO, code, vdd, slow=True))
            hi = (VCTRL_HI, self.f_only(VCTRL_HI, code, vdd))
        if not (lo[1] < f_target < hi[1]):
            raise RuntimeError(f"{f_target} MHz lies outside {lo[1]:.3f} to {hi[1]:.3f} MHz at code {code}")
        best = None
        for _ in range(tries):
            v = lo[0] + (f_target - lo[1]) * (hi[0] - lo[0]) / (hi[1] - lo[1])
            f = self.f_only(v, code, vdd, slow=f_target < 1.5)
            best = (v, f)
            if abs(f - f_target) <= tol * f_target:
                break
            if f < f_target:
                lo = (v, f)
            else:
                hi = (v, f)
        print(f"vctrl for {f_target} MHz at code {code:02b}: {best[0]:.4f} V gives {best[1]:.4f} MHz")
        return best


def bench_tune(b):
    code, results = b.trim()
    vs = [round(VCTRL_LO + 0.05 * k, 3) for k in range(13)]
    fs, duties = [], []
    for v in vs:
        f, d = b.freq(v, code, t0=T0_SLOW, t1=T1_SLOW) if v < 0.7 else b.freq(v, code)
        fs.append(f)
        duties.append(d)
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
    for vdd in (1.71, 1.89):
        f[vdd] = b.f_only(v, code, vdd)
    for vdd in sorted(f):
        print(f"supply {vdd:.2f} V: {f[vdd]:.4f} MHz at vctrl {v:.4f} V")
    pushing = 100.0 * (max(f.values()) - min(f.values())) / f[1.80]
    print(f"pushing_pct = {pushing:.3f}")


def bench_startup(b):
    code, results = b.trim()
    v, _ = b.vctrl_for(1.0, code, results)
    vdd = b.env.vdd
    t_en, t_end = 10e-6, 22e-6   # EN low for 10 us, then the step; 12 us after it (7 periods at 1 MHz after 5 us)
    r = b.clock(v, code, tstop=t_end, en=en_step(t_en, vdd), tag="_start")
    clk = r.v["v(clkout)"]
    print(f"first_edge_us = {measure.first_edge_us(r.t, clk, vdd, t_en, t_end):.4f}")
    print(f"settle_err_pct = {measure.settle_err_pct(r.t, clk, vdd, t_en, t_end):.4f}")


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


ENFALL_CASES = {"m2": -2e-9, "m1": -1e-9, "m05": -0.5e-9, "z0": 0.0, "p05": 0.5e-9, "p1": 1e-9}
ENFALL_CK_RISE = 2078e-9   # the CK rise that raises CLKOUT, EN's fall is placed around it


def enfall_post(run_dir, vdd):
    """Reads enfall.dat (written by benches/enfall.sp) and prints, over the six copies, the shortest
    whole CLKOUT high pulse from EN's fall on, times f (min_high_xf), and CLKOUT's highest level
    5 ns after that pulse's fall (after_max_pct)."""
    names = [f"v(out_{n})" for n in ENFALL_CASES]
    t, v = spice.read_dat(os.path.join(run_dir, "enfall.dat"), names)
    worst_xf, worst_after = None, None
    for case, d in ENFALL_CASES.items():
        out = v[f"v(out_{case})"]
        rises = measure.crossings(t, out, vdd / 2, "rise")
        # the case is only the case if CLKOUT does rise on this CK edge: within 5 ns of it
        if not np.any((rises > ENFALL_CK_RISE) & (rises < ENFALL_CK_RISE + 5e-9)):
            raise RuntimeError(f"enfall {case}: CLKOUT does not rise within 5 ns of the CK rise at "
                               f"{ENFALL_CK_RISE * 1e9:.0f} ns")
        f = measure.frequency_mhz(t, out, vdd, 1.4e-6, ENFALL_CK_RISE - 1e-9) * 1e6
        if f <= 0:
            raise RuntimeError(f"enfall {case}: CLKOUT not running before EN's fall")
        widths = measure.high_pulses(t, out, vdd, ENFALL_CK_RISE + d - 1e-9, t[-1])
        if widths.size == 0:
            raise RuntimeError(f"enfall {case}: no whole CLKOUT high pulse after EN's fall")
        falls = measure.crossings(t, out, vdd / 2, "fall")
        last_fall = falls[-1]
        xf = float(widths.min() * f)
        after = measure.highest_after_pct(t, out, vdd, last_fall + 5e-9)
        print(f"enfall {case}: EN falls {d * 1e9:+.1f} ns from the CK rise; {widths.size} pulse(s), "
              f"shortest {widths.min() * 1e9:.2f} ns, x f = {xf:.4f}; after the last fall {after:.2f} % of VDD")
        worst_xf = xf if worst_xf is None else min(worst_xf, xf)
        worst_after = after if worst_after is None else max(worst_after, after)
    print(f"min_high_xf = {worst_xf:.4f}")
    print(f"after_max_pct = {worst_after:.3f}")


POSTS = {"clock-post": clock_post, "enfall-post": enfall_post}
BENCHES = {"clock": bench_clock, "tune": bench_tune, "supply": bench_supply, "startup": bench_startup, "power": bench_power}


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m loutick.benches")
    p.add_argument("bench", choices=sorted(BENCHES) + sorted(POSTS))
    p.add_argument("--corner", help="run outside signoff at this corner (a key of loutick.corners)")
    a = p.parse_args(argv)
    try:
        if a.bench in POSTS:
            run_dir = os.environ.get("SIGNOFF_DIR", ".")
            vdd = float(os.environ["SIGNOFF_VDD"])
            POSTS[a.bench](run_dir, vdd)
            return 0
        # a local run gets a folder of its own per bench, so benches can run side by side
        env = (spice.Environment.local(a.corner, dir=spice.ROOT / "build" / "runs" / f"{a.bench}_{a.corner}")
               if a.corner else spice.Environment.from_env())
        BENCHES[a.bench](Bench(env, a.bench))
    except (spice.SimError, measure.MeasureError, RuntimeError, KeyError, OSError) as e:
        print(f"{a.bench}: failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
