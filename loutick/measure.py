"""Waveform measurements for loutick's benches (pure numpy).

Times are in seconds on the way in; each figure comes out in the unit its name gives. CLKOUT is
read at 50% of VDD, as the architecture's bench conventions say:

- no rising edge pair in a frequency window is a measured 0 MHz;
- no full-swing edge in a start-up window prints the window's length, and a start-up with too few
  edges to judge prints a 100% settling error, so a start-up that never comes fails its rows.

Every function raises MeasureError (a ValueError) on empty input, arrays of unequal length, NaN or
infinite samples, a time (or sweep) axis that does not strictly increase, or a window that the data
do not cover.
"""
import numpy as np


class MeasureError(ValueError):
    """A waveform or sweep that cannot be measured as asked."""


# -- input checks ---------------------------------------------------------------------------------

def _axis(x, name="t"):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numbers ({exc})") from None
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: NaN or infinite sample")
    return a


def _pair(t, v, tname="t", vname="v"):
    t = _axis(t, tname)
    v = _axis(v, vname)
    if t.size != v.size:
        raise MeasureError(f"{tname} has {t.size} points but {vname} has {v.size}")
    if t.size > 1 and not np.all(np.diff(t) > 0):
        k = int(np.argmin(np.diff(t)))
        raise MeasureError(f"{tname} does not increase at index {k} ({t[k]!r} then {t[k + 1]!r})")
    return t, v


def _number(x, name, positive=False, error=MeasureError):
    """x as a finite float (and positive, if asked), or `error` naming it; loutick.model passes its own."""
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise error(f"{name}: not a number ({x!r})") from None
    if not np.isfinite(x):
        raise error(f"{name}: not finite ({x!r})")
    if positive and x <= 0:
        raise error(f"{name}: must be positive, got {x!r}")
    return x


def _window(t, t0, t1):
    """Check that [t0, t1] is a proper window inside the data's time span."""
    t0 = _number(t0, "t0")
    t1 = _number(t1, "t1")
    if not t1 > t0:
        raise MeasureError(f"window end {t1!r} is not after its start {t0!r}")
    tol = 1e-6 * max(t[-1] - t[0], abs(t[-1]), 1e-30)   # rounding of the last time point
    if t0 < t[0] - tol or t1 > t[-1] + tol:
        raise MeasureError(
            f"window [{t0:.6g}, {t1:.6g}] s is not inside the data [{t[0]:.6g}, {t[-1]:.6g}] s")
    return t0, t1


# -- crossings, frequency, duty -------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times where v crosses `level` going up (edge='rise') or down (edge='fall').

    A sample is high when v >= level; an edge is a change of that state between two samples, and
    its time is linearly interpolated between them. Rises and falls therefore always alternate.
    """
    t, v = _pair(t, v)
    level = _number(level, "level")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    high = v >= level
    if edge == "rise":
        k = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        k = np.nonzero(high[:-1] & ~high[1:])[0]
    v0, v1 = v[k], v[k + 1]
    return t[k] + (level - v0) / (v1 - v0) * (t[k + 1] - t[k])


def _rises(t, v, vdd, t0, t1):
    t, v = _pair(t, v)
    vdd = _number(vdd, "vdd", positive=True)
    t0, t1 = _window(t, t0, t1)
    r = crossings(t, v, 0.5 * vdd, "rise")
    return t, v, vdd, r[(r >= t0) & (r <= t1)]


def periods(t, v, vdd, t0, t1):
    """Periods (s) between successive rising 50% crossings inside [t0, t1]."""
    _, _, _, r = _rises(t, v, vdd, t0, t1)
    return np.diff(r)


def frequency_mhz(t, v, vdd, t0, t1):
    """Frequency in MHz from the rising 50% crossings in [t0, t1]: (n - 1)/(last - first).

    Fewer than two rising edges in the window is a measured 0 MHz.
    """
    _, _, _, r = _rises(t, v, vdd, t0, t1)
    if r.size < 2:
        return 0.0
    return (r.size - 1) / (r[-1] - r[0]) / 1e6


def duty_pct(t, v, vdd, t0, t1):
    """Mean high-time fraction, in percent, over the whole periods (rise to rise) in [t0, t1]."""
    t, v, vdd, r = _rises(t, v, vdd, t0, t1)
    if r.size < 2:
        raise MeasureError(f"no whole period in [{t0:.6g}, {t1:.6g}] s: {r.size} rising edge(s)")
    f = crossings(t, v, 0.5 * vdd, "fall")
    # Rises and falls alternate, so exactly one fall lies between two successive rises.
    idx = np.searchsorted(f, r[:-1], side="right")
    fall = f[idx]
    return float(np.mean((fall - r[:-1]) / (r[1:] - r[:-1]))) * 100.0


def high_pulses(t, v, vdd, t0, t1):
    """Widths (s) of the whole high pulses (a rising then a falling 50% crossing) that start in
    [t0, t1]; a pulse still high at the end of the data is not whole and is left out."""
    t, v, vdd, r = _rises(t, v, vdd, t0, t1)
    f = crossings(t, v, 0.5 * vdd, "fall")
    idx = np.searchsorted(f, r, side="right")
    whole = idx < f.size
    return f[idx[whole]] - r[whole]


def highest_after_pct(t, v, vdd, t0):
    """The highest sample at or after t0, in percent of VDD (a runt that never reaches 50% shows
    here)."""
    t, v = _pair(t, v)
    vdd = _number(vdd, "vdd", positive=True)
    t0 = _number(t0, "t0")
    after = t >= t0
    if not np.any(after):
        raise MeasureError(f"no sample at or after {t0:.6g} s (data end at {t[-1]:.6g} s)")
    return float(np.max(v[after])) / vdd * 100.0


def swing_pct(t, v, vdd, t0, t1):
    """(max - min)/VDD in percent over the samples inside [t0, t1]."""
    t, v = _pair(t, v)
    vdd = _number(vdd, "vdd", positive=True)
    t0, t1 = _window(t, t0, t1)
    sel = (t >= t0) & (t <= t1)
    if not np.any(sel):
        raise MeasureError(f"no sample inside [{t0:.6g}, {t1:.6g}] s")
    w = v[sel]
    return float(w.max() - w.min()) / vdd * 100.0


# -- start-up -------------------------------------------------------------------------------------

def first_edge_us(t, v, vdd, t_en, t_end):
    """Time in us from t_en to the 50% crossing of the first full-swing rising edge after t_en.

    A full-swing edge is a rising 50% crossing after which v reaches 90% of VDD before it falls
    back below 50% (both inside [t_en, t_end]). With no such edge, the figure is the window's
    length, (t_end - t_en) in us, so a start-up that never comes fails its row.
    """
    t, v = _pair(t, v)
    vdd = _number(vdd, "vdd", positive=True)
    t_en, t_end = _window(t, t_en, t_end)
    sel = (t >= t_en) & (t <= t_end)
    ts, vs = t[sel], v[sel]
    if ts.size >= 2:
        rises = crossings(ts, vs, 0.5 * vdd, "rise")
        falls = crossings(ts, vs, 0.5 * vdd, "fall")
        for r in rises:
            nxt = falls[falls > r]
            stop = nxt[0] if nxt.size else ts[-1]
            if np.any(vs[(ts > r) & (ts <= stop)] >= 0.9 * vdd):
                return (r - t_en) * 1e6
    return (t_end - t_en) * 1e6


def settle_err_pct(t, v, vdd, t_en, t_end, after=5e-6):
    """Worst frequency error, in percent of the final frequency, from t_en + after to t_end.

    The final frequency is 4 over the time of the last four whole periods before t_end. Every whole
    period (rise to rise) that starts at or after t_en + after is judged: |1/T - f_final|/f_final.
    Fewer than six rising edges after t_en + after leaves nothing to judge: 100.0, a failing figure.
    """
    t, v = _pair(t, v)
    vdd = _number(vdd, "vdd", positive=True)
    after = _number(after, "after")
    if after < 0:
        raise MeasureError(f"after must not be negative, got {after!r}")
    t_en, t_end = _window(t, t_en, t_end)
    start = t_en + after
    if start >= t_end:
        raise MeasureError(f"t_en + after ({start:.6g} s) is not before t_end ({t_end:.6g} s)")
    r = crossings(t, v, 0.5 * vdd, "rise")
    r = r[(r >= start) & (r <= t_end)]
    if r.size < 6:
        return 100.0
    f_final = 4.0 / (r[-1] - r[-5])
    f_per = 1.0 / np.diff(r)
    return float(np.max(np.abs(f_per - f_final)) / f_final * 100.0)


# -- current --------------------------------------------------------------------------------------

def average_ua(t, i, t0, t1):
    """Trapezoidal mean of a current over [t0, t1], in uA, sign as given."""
    t, i = _pair(t, i, "t", "i")
    if t.size < 2:
        raise MeasureError("a current average needs at least two samples")
    t0, t1 = _window(t, t0, t1)
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[inner], [np.interp(t1, t, i)]))
    area = float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))
    return area / (t1 - t0) * 1e6


# -- tuning sweeps --------------------------------------------------------------------------------

def kvco(vctrl, f_mhz, lo=1.0, hi=4.0):
    """(min, max) tuning gain in MHz/V over the sweep segments whose span overlaps [lo, hi] MHz.

    A segment between adjacent sweep points overlaps when its higher end is above lo and its lower
    end below hi. A flat or falling segment counts with its own (zero or negative) slope.
    """
    v, f = _pair(vctrl, f_mhz, "vctrl", "f_mhz")
    lo = _number(lo, "lo")
    hi = _number(hi, "hi")
    if not hi > lo:
        raise MeasureError(f"hi ({hi!r}) must be above lo ({lo!r})")
    if v.size < 2:
        raise MeasureError("a tuning sweep needs at least two points")
    fa, fb = f[:-1], f[1:]
    overlap = (np.maximum(fa, fb) > lo) & (np.minimum(fa, fb) < hi)
    if not np.any(overlap):
        raise MeasureError(f"no sweep segment overlaps {lo:g} to {hi:g} MHz")
    slope = (fb - fa) / np.diff(v)
    s = slope[overlap]
    return float(s.min()), float(s.max())


def _first_up(v, f, level):
    """VCTRL of the first upward crossing of `level` (f >= level), linearly interpolated."""
    high = f >= level
    if high[0]:
        if f[0] == level:
            return float(v[0])
        raise MeasureError(f"the sweep starts above {level:g} MHz ({f[0]:g} MHz): no crossing")
    k = np.nonzero(~high[:-1] & high[1:])[0]
    if k.size == 0:
        raise MeasureError(f"the sweep never reaches {level:g} MHz (max {f.max():g} MHz)")
    k = int(k[0])
    return float(v[k] + (level - f[k]) / (f[k + 1] - f[k]) * (v[k + 1] - v[k]))


def intercept_v0(vctrl, f_mhz, lo=1.0, hi=4.0):
    """(V at lo MHz, V at hi MHz, V0), V0 where the line through those two points reaches 0 Hz.

    Each point is the first upward crossing of its frequency, linearly interpolated.
    """
    v, f = _pair(vctrl, f_mhz, "vctrl", "f_mhz")
    lo = _number(lo, "lo", positive=True)
    hi = _number(hi, "hi")
    if not hi > lo:
        raise MeasureError(f"hi ({hi!r}) must be above lo ({lo!r})")
    v_lo = _first_up(v, f, lo)
    v_hi = _first_up(v, f, hi)
    if not v_hi > v_lo:
        raise MeasureError(f"{hi:g} MHz is reached at {v_hi:g} V, "
                           f"not above the {v_lo:g} V of {lo:g} MHz")
    v0 = v_lo - lo * (v_hi - v_lo) / (hi - lo)
    return v_lo, v_hi, v0


# -- modes and low end ----------------------------------------------------------------------------

def low_pulses(t, v, vdd, t0, t1):
    """(start, width) arrays (s) of the whole low pulses (a falling then a rising 50% crossing) that
    start in [t0, t1]; a pulse still low at the end of the data is not whole and is left out."""
    t, v = _pair(t, v)
    vdd = _number(vdd, "vdd", positive=True)
    t0, t1 = _window(t, t0, t1)
    f = crossings(t, v, 0.5 * vdd, "fall")
    f = f[(f >= t0) & (f <= t1)]
    r = crossings(t, v, 0.5 * vdd, "rise")
    idx = np.searchsorted(r, f, side="right")
    whole = idx < r.size
    return f[whole], r[idx[whole]] - f[whole]


def restart_pulses(t, v, vdd, en_rises, t_end):
    """Whole CLKOUT pulses from the first rising edge after the first EN rise on, up to t_end:
    (high widths, low widths), in s. A low pulse that holds an EN rise is the rest itself (EN low,
    then the restart's latency), not a pulse of the running clock, and is left out; every high
    pulse is kept, the last one after each EN fall too (it must be whole)."""
    t, v = _pair(t, v)
    vdd = _number(vdd, "vdd", positive=True)
    en = _axis(en_rises, "en_rises")
    if en.size > 1 and not np.all(np.diff(en) > 0):
        raise MeasureError("en_rises: EN rise times must increase")
    t_end = _number(t_end, "t_end")
    if not en[0] < t_end <= t[-1] * (1 + 1e-9):
        raise MeasureError(f"t_end {t_end:.6g} s must lie after the first EN rise and inside the data")
    r = crossings(t, v, 0.5 * vdd, "rise")
    r = r[r > en[0]]
    if r.size == 0:
        raise MeasureError(f"no CLKOUT rise after the first EN rise at {en[0]:.6g} s")
    start = r[0]
    highs = high_pulses(t, v, vdd, start, t_end)
    starts, lows = low_pulses(t, v, vdd, start, t_end)
    ends = starts + lows
    rest = np.array([np.any((en > a) & (en < b)) for a, b in zip(starts, ends)], dtype=bool)
    return highs, lows[~rest] if lows.size else lows


def full_swing_rises(t, v, vdd, t0, t1, lo=0.1, hi=0.9):
    """Number of rising edges inside [t0, t1] that go from at or below lo*VDD to at or above
    hi*VDD (a rise that stops short of hi*VDD, or starts above lo*VDD, is not counted)."""
    t, v = _pair(t, v)
    vdd = _number(vdd, "vdd", positive=True)
    lo = _number(lo, "lo")
    hi = _number(hi, "hi")
    if not 0 <= lo < hi <= 1:
        raise MeasureError(f"levels must satisfy 0 <= lo < hi <= 1, got {lo!r}, {hi!r}")
    t0, t1 = _window(t, t0, t1)
    w = v[(t >= t0) & (t <= t1)]
    state = np.where(w <= lo * vdd, -1, np.where(w >= hi * vdd, 1, 0))
    state = state[state != 0]
    if state.size < 2:
        return 0
    return int(np.count_nonzero((state[:-1] == -1) & (state[1:] == 1)))


def divide_ratio(t, ck, out, vdd, t0, t1):
    """(ratio, periods): CK rising 50% edges per CLKOUT period inside [t0, t1].

    With n >= 1 whole CLKOUT periods (rises r0 .. rn in the window), the ratio is the number of CK
    rises in (r0, rn] over n: exactly 2 for a divider by 2, whatever the window's phase. With no
    whole CLKOUT period, the ratio is the number of CK rises in the window over one period (so a
    stopped CLKOUT under a running CK reads far above 2, and a stopped CK with it reads 0)."""
    t, ck = _pair(t, ck, "t", "ck")
    _, out = _pair(t, out, "t", "out")
    vdd = _number(vdd, "vdd", positive=True)
    t0, t1 = _window(t, t0, t1)
    c = crossings(t, ck, 0.5 * vdd, "rise")
    r = crossings(t, out, 0.5 * vdd, "rise")
    r = r[(r >= t0) & (r <= t1)]
    if r.size < 2:
        return float(np.count_nonzero((c >= t0) & (c <= t1))), 0
    n = r.size - 1
    return float(np.count_nonzero((c > r[0]) & (c <= r[-1]))) / n, n


def period_stats(t, v, vdd, t0, t1, min_periods=1):
    """(mean period in s, (max - min)/mean in %) of the periods (rise to rise) inside [t0, t1];
    fewer than min_periods whole periods is an error."""
    p = periods(t, v, vdd, t0, t1)
    if p.size < max(int(min_periods), 1):
        raise MeasureError(f"{p.size} whole period(s) in [{t0:.6g}, {t1:.6g}] s, "
                           f"fewer than {max(int(min_periods), 1)}")
    mean = float(np.mean(p))
    return mean, float(p.max() - p.min()) / mean * 100.0



# -- RANGE changes while running (design review R27, R31) -------------------------------------------

def pulses(t, v, vdd):
    """(start, end, high) arrays of the whole pulses between successive 50% crossings of v: a high pulse
    runs from a rise to the next fall, a low pulse from a fall to the next rise. The stretches before the
    first crossing and after the last are not whole and are left out."""
    t, v = _pair(t, v)
    vdd = _number(vdd, "vdd", positive=True)
    r = crossings(t, v, 0.5 * vdd, "rise")
    f = crossings(t, v, 0.5 * vdd, "fall")
    c = np.concatenate((r, f))
    kind = np.concatenate((np.ones(r.size, dtype=bool), np.zeros(f.size, dtype=bool)))
    order = np.argsort(c, kind="stable")
    c, kind = c[order], kind[order]
    return c[:-1], c[1:], kind[:-1]


def code_changes(t, rg1, rg0, vdd, skew=5e-9, settle=20e-9):
    """(initial code, [(edge time, code before, code after), ...]) of a 2-bit code on two pins (RANGE1,
    RANGE0). Each pin's 50% crossings are its edges; crossings of the two pins within `skew` of each other
    are one change, at the earlier one. The codes are read `settle` before and after each change, a pin
    being 1 at or above 90% of VDD and 0 at or below 10%; a pin in between there (a slow or stuck edge),
    or a change that leaves the code as it was, is an error."""
    t, a = _pair(t, rg1, "t", "rg1")
    _, b = _pair(t, rg0, "t", "rg0")
    vdd = _number(vdd, "vdd", positive=True)

    def bit(w, x, name):
        lv = float(np.interp(x, t, w))
        if lv >= 0.9 * vdd:
            return 1
        if lv <= 0.1 * vdd:
            return 0
        raise MeasureError(f"{name} at {x:.6g} s is {lv:.3g} V, neither low nor high")

    def code(x):
        return 2 * bit(a, x, "RANGE1") + bit(b, x, "RANGE0")

    edges = np.sort(np.concatenate([crossings(t, w, 0.5 * vdd, e) for w in (a, b) for e in ("rise", "fall")]))
    groups = []
    for e in edges:
        if groups and e - groups[-1][-1] <= skew:
            groups[-1].append(e)
        else:
            groups.append([e])
    first = code(t[0])
    out = []
    for g in groups:
        lo, hi = g[0] - settle, g[-1] + settle
        if lo < t[0] or hi > t[-1]:
            raise MeasureError(f"a code change at {g[0]:.6g} s lies too near the end of the data")
        before, after = code(lo), code(hi)
        if before == after:
            raise MeasureError(f"the pins move at {g[0]:.6g} s but the code stays {before:02b}")
        out.append((g[0], before, after))
    return first, out


def range_step_figures(t, clk, ck, changes, vdd, settle_after=2e-6, ref_periods=2):
    """Figures of a run whose code changes while the clock runs; `changes` as code_changes gives them.

    Segment k runs from change k to change k + 1 (the last to the end of the data). A code's settled
    frequency is ref_periods / (their span) over the last ref_periods whole CLKOUT periods (rise to rise)
    of the last segment at that code, all starting settle_after or more after its change. For each
    change: the shortest whole CLKOUT pulse, high or low, that ends after the change and at or before the
    next one (the pulse in progress at the change is one), times the faster of the settled frequencies of
    the codes before and after; and the worst |f - f_settled| / f_settled in % over the whole periods that
    start settle_after or more after the change and end at or before the next. Returns (rows, worst pulse,
    worst settle, divide error, settled {code: MHz}); each row (edge time, code before, code after, pulse
    x f, settle %). The divide error is |CK rises - 2 n| over the n whole CLKOUT periods from the first
    CLKOUT rise after the first change to the last rise: 0 for no missing or extra pulse.
    A change with no pulse after it or no period to judge, or a code with too few periods to settle on,
    is an error."""
    t, clk = _pair(t, clk, "t", "clk")
    _, ck = _pair(t, ck, "t", "ck")
    vdd = _number(vdd, "vdd", positive=True)
    settle_after = _number(settle_after, "settle_after")
    if not changes:
        raise MeasureError("no code change in the run")
    edges = [c[0] for c in changes]
    if any(b <= a for a, b in zip(edges, edges[1:])) or edges[0] <= t[0] or edges[-1] >= t[-1]:
        raise MeasureError("the changes must increase and lie inside the data")
    ends = edges[1:] + [float(t[-1])]
    rises = crossings(t, clk, 0.5 * vdd, "rise")

    def judged(k):
        return rises[(rises >= edges[k] + settle_after) & (rises <= ends[k])]

    settled = {}
    for k in range(len(changes) - 1, -1, -1):
        code = changes[k][2]
        if code in settled:
            continue
        r = judged(k)
        if r.size < ref_periods + 1:
            raise MeasureError(f"code {code:02b}: {max(r.size - 1, 0)} whole period(s) from "
                               f"{(edges[k] + settle_after) * 1e6:.4g} us to {ends[k] * 1e6:.4g} us, fewer than "
                               f"{ref_periods} to settle on")
        settled[code] = ref_periods / (r[-1] - r[-1 - ref_periods]) / 1e6
    for _, before, _ in changes:
        if before not in settled:
            raise MeasureError(f"code {before:02b} has no segment after a change to settle on")
    p0, p1, _ = pulses(t, clk, vdd)
    rows = []
    for k, (e, before, after) in enumerate(changes):
        sel = (p1 > e) & (p1 <= ends[k])
        if not np.any(sel):
            raise MeasureError(f"no whole CLKOUT pulse ends between the change at {e * 1e6:.4g} us and "
                               f"{ends[k] * 1e6:.4g} us")
        width = float(np.min(p1[sel] - p0[sel]))
        xf = width * max(settled[before], settled[after]) * 1e6
        r = judged(k)
        if r.size < 2:
            raise MeasureError(f"no whole CLKOUT period starts {settle_after * 1e6:g} us or more after the change "
                               f"at {e * 1e6:.4g} us and ends by {ends[k] * 1e6:.4g} us")
        fp = 1.0 / np.diff(r) / 1e6
        err = float(np.max(np.abs(fp - settled[after])) / settled[after] * 100.0)
        rows.append((e, before, after, xf, err))
    ratio, n = divide_ratio(t, ck, clk, vdd, edges[0], float(t[-1]))
    if n == 0:
        raise MeasureError("no whole CLKOUT period after the first change: nothing to count CK edges over")
    div_err = float(round(abs(ratio * n - 2 * n)))
    return rows, min(r[3] for r in rows), max(r[4] for r in rows), div_err, settled


# -- power-up and brown-out (design review R24, R30, R31) ---------------------------------------------

def settled_mhz(t, v, vdd, n=4):
    """The run's own settled frequency in MHz: n over the time of its last n whole periods (rise to
    rise at 50% of VDD), as settle_err_pct reads its final frequency. Fewer than n + 1 rises is 0 MHz."""
    t, v = _pair(t, v)
    vdd = _number(vdd, "vdd", positive=True)
    n = int(n)
    if n < 1:
        raise MeasureError(f"n must be at least 1, got {n}")
    r = crossings(t, v, 0.5 * vdd, "rise")
    if r.size < n + 1:
        return 0.0
    return n / (r[-1] - r[-1 - n]) / 1e6


def shortest_pulse_xf(t, v, vdd, t_from, n=4):
    """(shortest pulse x f, shortest pulse in s, f in MHz): the shortest whole CLKOUT pulse, high or low,
    that starts at or after t_from (so from the first 50% crossing at or after t_from on), times the run's
    own settled frequency (settled_mhz over its last n periods). 0.5 for a clean clock of 50% duty. A
    run with no whole pulse from t_from on, or too few periods to settle on (a clock that never starts or
    stops), reads 0, a failing figure."""
    t, v = _pair(t, v)
    vdd = _number(vdd, "vdd", positive=True)
    t_from = _number(t_from, "t_from")
    if not t[0] <= t_from < t[-1]:
        raise MeasureError(f"t_from {t_from:.6g} s is not inside the data [{t[0]:.6g}, {t[-1]:.6g}] s")
    f = settled_mhz(t, v, vdd, n)
    p0, p1, _ = pulses(t, v, vdd)
    sel = p0 >= t_from
    if f <= 0 or not np.any(sel):
        return 0.0, float("nan"), f
    w = float(np.min(p1[sel] - p0[sel]))
    return w * f * 1e6, w, f
