"""The block simulations that loutick's model takes its parameters from (loutick/model.py).

Two kinds, each run at the condition (corner, supply, temperature) that the model is wanted at, on the
netlist signoff gives (the ring extracted):

- vtoi_sweep: a .dc of the whole top cell with EN low and a 0 V probe in the ring's VBN lead (as
  loutick.benches.probe_top and bench_iring), VCTRL swept from 0 V up, RANGE as DC levels, one run a
  code. The probe reads IRING + IFLOOR, all that the ring's NMOS diode takes; a second 0 V probe in
  bias's IFLOOR lead (loutick.benches.floor_probe_top) reads the floor alone, which yields to the current
  into VBN (ip/bias.spice).
- ring_runs: the ring, the Schmitt and div2 (CK's load, with CLKOUT into 100 fF) fed from a bench
  current source into the ring's VBN port (as benches/lowend.sp feeds one current), several currents
  and supplies in sequence in one ngspice run (alterparam, reset): copies side by side in one deck
  cost many times more (four copies 233 s against 12 s for one, tt). Each run's CK frequency is read
  over its last whole periods, after the ring has settled from EN's rise (three CK periods are
  enough with a current source, which holds VBN by itself).

Every run checks that it simulated what it is read as: each run's supply at the cell and its probe
current are those asked (an alterparam that did not take would run another point unseen), CK makes
enough whole periods in its window, and CLKOUT runs at half CK's frequency. A failure raises
spice.SimError or measure.MeasureError.
"""
import math
import dataclasses
from dataclasses import dataclass
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from loutick import benches, measure, spice

CODES = (0, 1, 2, 3)
VTOI_DC = (0.0, 1.3, 0.025)       # V: VCTRL from, to, step (0 V: the follower is off, the probe reads IFLOOR).
# Under signoff's ngspice set-up each .dc point costs about 0.2 s (ff_hot); 25 mV steps put the
# interpolated curve within 0.05% of a 10 mV sweep over 0.5 to 1.15 V (ff_hot and ss_cold, code 00).
JOBS = 2                          # ngspice runs at once (the machine's cores are shared)

T_EN = 0.5e-6                     # EN rises here (2 ns edge through 1 kOhm, as the benches)
SETTLE_PERIODS = 3                # CK periods left for the ring to settle after EN
MEASURE_PERIODS = 5               # CK periods read after that
MIN_PERIODS = 3                   # fewer whole CK periods in the window is an error
DIVIDE_TOL = 0.01                 # CLKOUT's frequency within 1% of half CK's
SUPPLY_TOL = 2e-3                 # V: the cell's supply within 2 mV of the run's (1 Ohm drops microvolts)
CURRENT_TOL = 1e-3                # the probe's mean current within 0.1% of the run's
LATE_START = 3e-6                 # s more for a run whose ring started late


def _pool_map(fn, items, jobs=JOBS):
    items = list(items)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(items)))) as pool:
        return list(pool.map(fn, items))


def _probe_env(env):
    """env with the top cell replaced by a copy that has 0 V probes in the ring's VBN lead and in bias's
    IFLOOR lead (benches.floor_probe_top)."""
    top = Path(env.dir) / "loutick_probe_floor.spice"
    Path(env.dir).mkdir(parents=True, exist_ok=True)
    top.write_text(benches.floor_probe_top(Path(env.top).read_text()))
    return dataclasses.replace(env, top=top)


def dc_range(body, vdd, code):
    """The benches' fixture text, checked to hold RANGE at the code's DC levels from the operating point
    on (an operating point then sees the code it is given, and no code step kicks vtoi)."""
    for name, bit in (("VRG1 rg1_s 0", (code >> 1) & 1), ("VRG0 rg0_s 0", code & 1)):
        if f"\n{name} {bit * vdd}\n" not in f"\n{body}\n":
            raise spice.SimError(f"the benches' fixture does not hold {name.split()[0]} at the code's DC level")
    return body


def dc_fixture(vdd, vctrl, code):
    """The benches' fixture with RANGE as DC levels and EN low, for vtoi's .dc."""
    body = dc_range(benches.fixture(vdd, vctrl, code, "0"), vdd, code)
    if "pwl" in body:
        raise spice.SimError("the vtoi sweep's sources are not DC levels")
    return body


def clock_fixture(vdd, vctrl, code):
    """The benches' fixture with RANGE as DC levels and EN's step at T_EN: the whole clock, for a
    transient whose operating point is already at the code."""
    body = dc_range(benches.fixture(vdd, vctrl, code, benches.en_step(T_EN, vdd)), vdd, code)
    if body.count("pwl") != 1:
        raise spice.SimError("the whole clock's sources other than EN are not DC levels")
    return body


@dataclass(frozen=True)
class VtoiSweep:
    vctrl: np.ndarray                 # V, increasing
    i_vbn: dict                       # code -> A into the ring's VBN port (IRING + IFLOOR), EN low
    i_floor: dict = None              # code -> A of it from bias's IFLOOR lead (the floor alone)


def vtoi_sweep(env, codes=CODES, name="vtoi", jobs=JOBS):
    """IRING + IFLOOR, and IFLOOR alone, against VCTRL for each code, EN low: one .dc a code, `jobs` at a
    time."""
    penv = _probe_env(env)
    lo, hi, step = VTOI_DC
    vec, vfl = "i(v.xdut.vprb)", "i(v.xdut.vpfl)"

    def one(code):
        r = spice.run(penv, f"{name}_{code:02b}", dc_fixture(penv.vdd, lo, code),
                      [f"dc VCTL {lo} {hi} {step}"], [vec, vfl])
        return r.t, r.v[vec], r.v[vfl]

    runs = _pool_map(one, codes, jobs)
    v0 = runs[0][0]
    n = int(round((hi - lo) / step)) + 1
    for code, (v, i, fl) in zip(codes, runs):
        if np.any(fl < -1e-12) or np.any(fl > i):
            raise spice.SimError(f"vtoi sweep, code {code:02b}: the floor probe reads {fl.min():.3g} to "
                                 f"{fl.max():.3g} A, outside 0 to the whole current into VBN")
        if v.size != n or abs(v[0] - lo) > 1e-9 or abs(v[-1] - hi) > 1e-6:
            raise spice.SimError(f"vtoi sweep, code {code:02b}: {v.size} points from {v[0]:g} to {v[-1]:g} V, "
                                 f"expected {n} from {lo:g} to {hi:g} V")
        if not np.allclose(v, v0):
            raise spice.SimError("vtoi sweeps of different codes do not share their VCTRL points")
        if np.any(i <= 0):
            raise spice.SimError(f"vtoi sweep, code {code:02b}: the probe reads no current into VBN "
                                 f"(least {i.min():.3g} A): is the probe in the ring's lead?")
    return VtoiSweep(vctrl=np.asarray(v0, dtype=float),
                     i_vbn={c: np.asarray(i, dtype=float) for c, (_, i, _f) in zip(codes, runs)},
                     i_floor={c: np.clip(np.asarray(f, dtype=float), 0.0, None) for c, (_, _i, f) in zip(codes, runs)})


@dataclass(frozen=True)
class RingPoint:
    i_a: float                        # A into VBN (bench current source)
    vdd: float                        # V
    f_ck_mhz: float                   # ring (CK) frequency over the window
    f_clk_mhz: float                  # CLKOUT frequency over the same window
    periods: int                      # whole CK periods read
    window: tuple                     # (t0, t1) s


RING_BODY = """
.param ir={i0} vr={v0}
VDDS vdds 0 {{vr}}
RVDD vdds vdd 1
IRNG vdd ibn {{ir}}
VPRB ibn vbn 0
VEN en_s 0 pwl(0 0 {ten} 0 {ten2} {{vr}})
REN en_s en 1k
XRING vbn enq ring vbp su vdd 0 ring
XSCHM ring vbp vbn ck vdd 0 schmitt
XDIV2 ck en clkout enq vdd 0 div2
CL clkout 0 100f
{options}
"""
RING_VECTORS = ["v(ck)", "v(clkout)", "v(vdd)", "i(vprb)"]


def ring_plan(currents_a, f_guess_mhz, vdd):
    """(current, vdd, tstop, window) for each current: the window holds MEASURE_PERIODS CK periods of
    f_guess_mhz (one a current, MHz) after SETTLE_PERIODS of them from EN's rise."""
    plan = []
    for i, f in zip(currents_a, f_guess_mhz):
        if not (i > 0 and f > 0):
            raise ValueError(f"ring run at {i!r} A with a guessed {f!r} MHz: both must be positive")
        per = 1e-6 / f
        t0 = T_EN + SETTLE_PERIODS * per
        t1 = t0 + MEASURE_PERIODS * per
        tstop = math.ceil(t1 * 1e9) * 1e-9 + 1e-9      # whole ns, past the window's end
        plan.append((float(i), float(vdd), tstop, (t0, t1)))
    return plan


class LateStart(measure.MeasureError):
    """A ring run whose CK made too few periods after its start to be read (it started late)."""


def _ring_deck(env, plan, name):
    folder = Path(env.dir)
    folder.mkdir(parents=True, exist_ok=True)
    dats = [folder / f"{name}_{k}.dat" for k in range(len(plan))]
    for old in dats:
        if old.exists():
            old.unlink()
    i0, v0 = plan[0][0], plan[0][1]
    body = RING_BODY.format(i0=f"{i0:.6g}", v0=f"{v0:.6g}", ten=f"{T_EN:.6g}", ten2=f"{T_EN + 2e-9:.6g}",
                            options=benches.OPTIONS)
    control = []
    vec = " ".join(RING_VECTORS)
    for k, (i, v, tstop, _) in enumerate(plan):
        if k:
            control += [f"alterparam ir={i:.6g}", f"alterparam vr={v:.6g}", "reset"]
        control += [f"tran 2n {round(tstop * 1e9)}n 0 {benches.TMAX}", f"wrdata {dats[k].name} {vec}"]
    # the runner's own wrdata after these writes the last run once more, to <name>.dat
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"] + control
    spice.run(env, name, body, control, RING_VECTORS)
    return dats


def ring_runs(env, plan, name="ring"):
    """Run the plan's points in sequence in one ngspice run; a RingPoint each, in the plan's order.

    A run whose ring started late (ff_hot at 1.71 V, 239 nA, with ngspice's default set-up: the first
    CK edge 1.9 us after EN) makes too few periods in its planned time: such runs are run once more,
    LATE_START longer, in one more ngspice run; a run that fails again fails the bench."""
    if not plan:
        raise ValueError("no ring runs planned")
    dats = _ring_deck(env, plan, name)
    points, late = [], []
    for k, (i, v, tstop, window) in enumerate(plan):
        t, w = spice.read_dat(dats[k], RING_VECTORS)
        try:
            points.append(read_ring_point(t, w, i, v, window, f"{name} run {k}"))
        except LateStart:
            points.append(None)
            late.append(k)
    if late:
        again = [(plan[k][0], plan[k][1], plan[k][2] + LATE_START, plan[k][3]) for k in late]
        dats = _ring_deck(env, again, f"{name}_late")
        for k, (i, v, tstop, window), dat in zip(late, again, dats):
            t, w = spice.read_dat(dat, RING_VECTORS)
            points[k] = read_ring_point(t, w, i, v, (window[0], tstop - 1e-9), f"{name} run {k}, again")
    return points


def read_ring_point(t, w, i, vdd, window, what="ring run"):
    """A RingPoint from one run's waveforms (dict of RING_VECTORS), checked as the module says.

    CK is read from its SETTLE_PERIODS-th rising edge after EN (or the window's start, if later) to the
    window's end: a ring that starts late is then still read after it has settled."""
    t0, t1 = window
    sup = measure.average_ua(t, w["v(vdd)"], t0, t1) * 1e-6
    if abs(sup - vdd) > SUPPLY_TOL:
        raise measure.MeasureError(f"{what}: the cell's supply is {sup:.4f} V, not the run's {vdd:.4f} V")
    cur = measure.average_ua(t, w["i(vprb)"], t0, t1) * 1e-6
    if abs(cur - i) > CURRENT_TOL * i:
        raise measure.MeasureError(f"{what}: {cur * 1e9:.3f} nA into VBN, not the run's {i * 1e9:.3f} nA")
    rises = measure.crossings(t, w["v(ck)"], 0.5 * vdd, "rise")
    rises = rises[(rises > T_EN) & (rises <= t1)]
    if rises.size > SETTLE_PERIODS:
        t0 = max(t0, float(rises[SETTLE_PERIODS]) - 1e-12)
    n = measure.periods(t, w["v(ck)"], vdd, t0, t1).size if t1 > t0 else 0
    if n < MIN_PERIODS:
        raise LateStart(f"{what}: {n} whole CK periods in {t0 * 1e6:.3f} to {t1 * 1e6:.3f} us after "
                        f"{SETTLE_PERIODS} from EN, at {i * 1e9:.2f} nA: fewer than {MIN_PERIODS}")
    f_ck = measure.frequency_mhz(t, w["v(ck)"], vdd, t0, t1)
    f_clk = measure.frequency_mhz(t, w["v(clkout)"], vdd, t0, t1)
    if not abs(f_clk - f_ck / 2) <= DIVIDE_TOL * f_ck / 2:
        raise measure.MeasureError(f"{what}: CLKOUT {f_clk:.4f} MHz is not half of CK's {f_ck:.4f} MHz")
    return RingPoint(i_a=float(i), vdd=float(vdd), f_ck_mhz=f_ck, f_clk_mhz=f_clk, periods=int(n),
                     window=(t0, t1))
