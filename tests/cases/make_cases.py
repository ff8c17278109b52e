"""Writes the known-answer test inputs beside this file (tests/cases/*.csv and *.dat).

    python3 tests/cases/make_cases.py

Every waveform is piecewise linear, so each 50% crossing, duty, period and mean has an exact
answer, written in the comment line at the top of each CSV (and asserted in tests/test_*.py).
The .dat files imitate ngspice's wrdata output (single scale, vector names on the first line),
one good and the rest broken in one way each. tests/test_cases.py checks that the committed files
are what this script writes.
"""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
EDGE = 2e-9            # 0-100% edge time of every square wave; 50% is mid-edge
GRID = 10e-9           # extra samples between breakpoints


def square(rises, falls, lo=0.0, hi=VDD, t0=0.0, t1=None):
    """Breakpoints of a trapezoid wave whose 50% rising and falling crossings are at `rises` and
    `falls` (sorted, alternating, starting with a rise), from t0 to t1, starting low."""
    pts = [(t0, lo)]
    events = sorted([(r, "r") for r in rises] + [(f, "f") for f in falls])
    for t, kind in events:
        a, b = (lo, hi) if kind == "r" else (hi, lo)
        pts += [(t - EDGE / 2, a), (t + EDGE / 2, b)]
    end = t1 if t1 is not None else events[-1][0] + 1e-6
    pts.append((end, pts[-1][1]))
    return pts


def sample(pts, grid=GRID):
    """Breakpoints plus a uniform grid, the value linearly interpolated (exact for the PWL)."""
    bt = np.array([p[0] for p in pts])
    bv = np.array([p[1] for p in pts])
    t = np.union1d(bt, np.arange(bt[0], bt[-1], grid))
    t = t[(t >= bt[0]) & (t <= bt[-1])]
    t = np.unique([float(f"{x:.12g}") for x in t])     # as written, so no two rows share a time
    return t, np.interp(t, bt, bv)


def periodic(f_hz, duty, n, first, t1=None):
    per = 1.0 / f_hz
    rises = [first + k * per for k in range(n)]
    falls = [r + duty * per for r in rises]
    return rises, falls


def settle_wave(errors_pct, t_en=1e-6):
    """A start-up whose frequency settles to 1.000 MHz: enable at t_en, five periods at 1.2 MHz
    from t_en + 0.5 us, one more 1.2 MHz period that starts before t_en + 5 us and ends after it,
    then one period at each of 1 MHz*(1 + e/100) for e in errors_pct, then eight at 1.000 MHz.
    50% duty in every period."""
    rises = [t_en + 0.5e-6]
    for _ in range(6):
        rises.append(rises[-1] + 1 / 1.2e6)
    for e in errors_pct:
        rises.append(rises[-1] + 1 / (1e6 * (1 + e / 100)))
    for _ in range(8):
        rises.append(rises[-1] + 1e-6)
    falls = [a + 0.5 * (b - a) for a, b in zip(rises[:-1], rises[1:])]
    falls.append(rises[-1] + 0.5e-6)
    return rises, falls


def cases():
    """{file name: (header comment, columns, column names)} of every CSV case."""
    out = {}

    r, f = periodic(2e6, 0.30, 10, 0.2e-6)
    out["square_2mhz_30pct.csv"] = (
        "2.000 MHz, 30% duty, 0 to 1.8 V, 2 ns edges; rises at 0.2 us + k*0.5 us (k = 0..9)",
        sample(square(r, f, t1=5.2e-6)))

    # start-up: enable at 1 us; a runt to 60% at +0.3 us, then 1 MHz full swing from +0.7 us
    t_en = 1e-6
    r, f = periodic(1e6, 0.5, 6, t_en + 0.7e-6)
    pts = square(r, f, t1=8e-6)
    runt = [(t_en + 0.3e-6 - EDGE / 2, 0.0), (t_en + 0.3e-6 + 0.6 * EDGE / 2, 0.6 * VDD),
            (t_en + 0.35e-6, 0.6 * VDD), (t_en + 0.35e-6 + EDGE, 0.0)]
    # a full-swing pulse before enable, which no start-up figure may count
    early = [(0.3e-6 - EDGE / 2, 0.0), (0.3e-6 + EDGE / 2, VDD), (0.5e-6 - EDGE / 2, VDD),
             (0.5e-6 + EDGE / 2, 0.0)]
    pts = sorted(pts[:1] + early + runt + pts[1:])
    out["startup_1mhz_0p7us.csv"] = (
        "enable at 1.0 us; full-swing pulse at 0.3 us (before enable); runt to 60% at 1.3 us; "
        "1.000 MHz 50% full swing from 1.7 us (first_edge_us = 0.7)",
        sample(pts))

    out["flat_0v.csv"] = (
        "flat at 0 V from 0 to 20 us: no edge at all (enable at 10 us)",
        sample([(0.0, 0.0), (20e-6, 0.0)], grid=100e-9))

    r, f = periodic(1e6, 0.5, 8, 1.5e-6)
    out["partial_60pct.csv"] = (
        "1.000 MHz 50% duty from 0 to 60% of 1.8 V (1.08 V), rises at 1.5 us + k*1 us (k = 0..7); "
        "enable at 1.0 us",
        sample(square(r, f, hi=0.6 * VDD, t1=10e-6)))

    for name, errs, text in (
            ("settle_big_first.csv", (3.0, -1.0), "+3% then -1%"),
            ("settle_big_last.csv", (-1.0, 3.0), "-1% then +3%"),
            ("settle_negative.csv", (-3.0, 1.0), "-3% then +1%")):
        r, f = settle_wave(errs)
        out[name] = (
            "enable at 1 us; 1.2 MHz from 1.5 us until a 1.2 MHz period straddling 6 us; then "
            f"periods {text} of 1.000 MHz, then 8 at 1.000 MHz; worst error after 6 us = 3%",
            sample(square(r, f, t1=r[-1] + 0.9e-6)))

    # power-up and brown-out pulses (loutick.measure.shortest_pulse_xf): 1.000 MHz settled clocks
    r, f = periodic(1e6, 0.5, 30, 1.2e-6)
    out["pwrup_clean.csv"] = (
        "1.000 MHz, 50% duty from 1.2 us, 30 periods: every whole pulse 500 ns, shortest pulse x f = 0.500",
        sample(square(r, f, t1=31.0e-6), grid=50e-9))
    r, f = clock_edges(1.0e-6, [100e-9] * 6 + [1e-6] * 26, [0.5] * 32)
    out["pwrup_burst.csv"] = (
        "a burst of six 10 MHz periods (50 ns pulses) from 1.0 us, then 1.000 MHz 50% for 26 periods: "
        "shortest pulse x f = 0.050",
        sample(square(r, f, t1=28.5e-6), grid=50e-9))
    for name, hi, lo in (("pwrup_short_high.csv", 0.40, 0.43), ("pwrup_short_low.csv", 0.43, 0.40)):
        # 1.000 MHz 50%, one period at 3.2 us whose high pulse is hi us, then one whose low pulse is lo us
        pers = [1e-6] * 3 + [hi * 1e-6 + 0.5e-6, 0.5e-6 + lo * 1e-6] + [1e-6] * 24
        duties = [0.5] * 3 + [hi / (hi + 0.5), 0.5 / (0.5 + lo)] + [0.5] * 24
        r, f = clock_edges(0.2e-6, pers, duties)
        out[name] = (
            f"1.000 MHz 50% from 0.2 us; a {hi:.2f} us high pulse at 3.2 us and a {lo:.2f} us low pulse after the "
            "next high pulse, then 24 periods at 1.000 MHz: shortest pulse x f = 0.400",
            sample(square(r, f, t1=r[-1] + 1e-6), grid=50e-9))
    # a brown-out: 1.000 MHz 50%; a high pulse from 5.2 us cut to 150 ns by a dip (VDD back at 1.71 V at
    # 6.5 us), then the clock again from 6.8 us
    r, f = clock_edges(0.2e-6, [1e-6] * 5, [0.5] * 5)
    r2, f2 = periodic(1e6, 0.5, 20, 6.8e-6)
    out["brownout_cut.csv"] = (
        "1.000 MHz 50% from 0.2 us; a 150 ns high pulse from 5.2 us (cut by a dip); VDD back at 1.71 V at "
        "6.5 us; 1.000 MHz 50% again from 6.8 us: from 6.5 us on, shortest pulse x f = 0.500; from 0, 0.150",
        sample(square(r + [5.2e-6] + r2, f + [5.35e-6] + f2, t1=26.6e-6), grid=50e-9))
    r2, f2 = clock_edges(6.8e-6, [0.3e-6, 0.6e-6] + [1e-6] * 20, [0.5] * 22)
    out["brownout_fast_after.csv"] = (
        "as brownout_cut.csv, but the clock comes back from 6.8 us with periods of 300 and 600 ns (50%) before "
        "1.000 MHz: from 6.5 us on, shortest pulse x f = 0.150",
        sample(square(r + [5.2e-6] + r2, f + [5.35e-6] + f2, t1=r2[-1] + 1e-6), grid=50e-9))

    # a current ramp, -2 uA at 0 to -7 uA at 10 us, on an uneven time grid
    t = np.array([0.0, 0.37e-6, 1.0e-6, 2.2e-6, 2.9e-6, 4.1e-6, 5.0e-6, 5.3e-6, 7.7e-6, 10e-6])
    i = -(2.0 + 0.5e6 * t) * 1e-6
    out["ramp_current.csv"] = (
        "i = -(2 + 0.5*t/us) uA on an uneven grid, 0 to 10 us; mean over [2, 6] us = -4.000 uA",
        (t, i), ("t_s", "i_a"))
    return {k: (v[0], v[1], v[2] if len(v) > 2 else ("t_s", "v")) for k, v in out.items()}


# -- wrdata-like files for the plain decks' post steps (loutick.benches *-post) --------------------

def dat_text(names, columns):
    """wrdata text: a header of names, then one row per time point (the first column is the scale)."""
    rows = np.column_stack(columns)
    out = [" " + " ".join(names)]
    out += [" " + " ".join(f"{x:.10g}" for x in r) for r in rows]
    return "\n".join(out) + "\n"


def pwl_columns(waves, extra=()):
    """A common time axis (every breakpoint of every wave) and each wave interpolated on it."""
    t = np.unique(np.concatenate([np.array([p[0] for p in w]) for w in waves] + [np.asarray(extra, float)]))
    t = np.unique([float(f"{x:.12g}") for x in t])
    cols = [np.interp(t, [p[0] for p in w], [p[1] for p in w]) for w in waves]
    return t, cols


def clock_edges(first_rise, periods, duties):
    """Rise and fall times of pulses with the given periods and duties, from first_rise."""
    rises, falls, r = [], [], first_rise
    for per, d in zip(periods, duties):
        rises.append(r)
        falls.append(r + d * per)
        r += per
    return rises, falls


# enfall (benches/enfall.sp, 31 copies): CK 8 MHz, 50% rises at 22.5 + 125k ns and falls at
# 85 + 125k ns; CLKOUT rises at 147.5 + 250j ns. EN falls at 584.8 + 0.1k ns; copies whose EN falls
# before 585.95 ns stop after the pulse at 397.5 ns, the others give one more pulse from 647.5 ns.
ENF_N, ENF_DEC = 31, 585.95e-9


def enfall_case(short_copy, short_width, runt_copy, runt_level, straddle=True):
    ck_r = [22.5e-9 + 125e-9 * k for k in range(8)]
    waves = [square(ck_r, [r + 62.5e-9 for r in ck_r], t1=1.0e-6)]
    for k in range(ENF_N):
        t_en = 584.8e-9 + 0.1e-9 * k
        rises = [147.5e-9, 397.5e-9]
        if t_en > ENF_DEC or not straddle:
            rises.append(647.5e-9)
        falls = [r + 125e-9 for r in rises]
        if k == short_copy:
            falls[-1] = rises[-1] + short_width
        pts = square(rises, falls, t1=1.0e-6)
        if k == runt_copy:     # a runt 100 ns after the last fall
            tr = falls[-1] + 100e-9
            pts = sorted(pts + [(tr, 0.0), (tr + 1e-9, runt_level), (tr + 2e-9, 0.0)])
        waves.append(pts)
    t, cols = pwl_columns(waves)
    names = ["time"] + [f"v(out_c{k:02d})" for k in range(ENF_N)] + ["v(ck_c00)"]
    return dat_text(names, [t] + cols[1:] + cols[:1])


# modes_restart: 2 MHz, 50%; EN rises at 0.5 us; EN lows of 20 ns, 200 ns and 2 us, each starting
# 20 ns after a CLKOUT fall. short_after: {rest index: ("high"|"low", width)} shortens the first pulse
# after that rest's restart.
def restart_case(short_after, park=(True, True, True), lows=(20e-9, 200e-9, 2e-6), t_end=14e-6):
    per = 500e-9
    en_pts, enq_pts = [(0.0, 0.0), (0.5e-6 - 1e-9, 0.0), (0.5e-6 + 1e-9, VDD)], [(0.0, 0.0), (0.52e-6, 0.0), (0.53e-6, VDD)]
    rises, falls = [], []
    r = 0.7e-6
    starts = (5.0e-6, 8.0e-6, 11.0e-6)
    for k, (t_rest, low) in enumerate(zip(starts, lows)):
        while r < t_rest:
            rises.append(r)
            falls.append(r + per / 2)
            r += per
        a = falls[-1] + 20e-9          # EN's 50% fall
        b = a + low
        en_pts += [(a - 1e-9, VDD), (a + 1e-9, 0.0), (b - 1e-9, 0.0), (b + 1e-9, VDD)]
        if park[k]:
            enq_pts += [(a + 2e-9, VDD), (a + 4e-9, 0.0), (b + 2e-9, 0.0), (b + 4e-9, VDD)]
        r = max(r, b + 100e-9)         # the restart's first rise, 100 ns after EN's rise
        kind, width = short_after.get(k, (None, None))
        if kind == "high":
            rises.append(r)
            falls.append(r + width)
            r += width + per / 2
        elif kind == "low":
            rises.append(r)
            falls.append(r + per / 2)
            r += per / 2 + width
    while r + per / 2 < t_end - 50e-9:
        rises.append(r)
        falls.append(r + per / 2)
        r += per
    en_pts.append((t_end, VDD))
    enq_pts.append((t_end, VDD))
    clk = square(rises, falls, t1=t_end)
    vdds = [(0.0, VDD), (t_end, VDD)]
    t, cols = pwl_columns([clk, en_pts, vdds, enq_pts])
    return dat_text(["time", "v(clkout)", "v(en)", "v(vdds)", "v(xdut.enq)"], [t] + cols)


# modes_rails: one run per code, code k over 0 to RAILS_TSTOP[k] (as benches/modes_rails.sp), each file
# time, CLKOUT, CK, RANGE1, RANGE0. CK 4 MHz (rises at 0.05 + 0.25j us) in every run; CLKOUT toggles 1 ns
# after each CK rise. The odd run misses the toggle at 2.051 us (one period of 3 CK rises); the stopped
# run's CLKOUT rises once at 0.8 us and stays high. RANGE1 and RANGE0 at the code's levels, but for the
# wrong run, whose RANGE0 is low in every run.
RAILS_TSTOP = (10.3e-6, 7.3e-6, 5.3e-6, 4.0e-6)
RAILS_CK_FIRST, RAILS_CK_PER = 50e-9, 250e-9


def rails_run(code, odd=False, stopped=False, wrong_code=False):
    t1 = RAILS_TSTOP[code]
    ck_r = [RAILS_CK_FIRST + RAILS_CK_PER * j for j in range(int((t1 - RAILS_CK_FIRST) / RAILS_CK_PER) + 1)]
    ck_r = [r for r in ck_r if r < t1 - 60e-9]
    ck = square(ck_r, [r + RAILS_CK_PER / 2 for r in ck_r], t1=t1)
    if stopped:
        out = [(0.0, 0.0), (0.8e-6, 0.0), (0.802e-6, VDD), (t1, VDD)]
    else:
        toggles = [r + 1e-9 for r in ck_r]
        if odd:
            toggles = [c for c in toggles if abs(c - 2.051e-6) > 1e-9]
        out = square(toggles[0::2], toggles[1::2], t1=t1)
    b1, b0 = (code >> 1) & 1, 0 if wrong_code else code & 1
    rg1 = [(0.0, b1 * VDD), (t1, b1 * VDD)]
    rg0 = [(0.0, b0 * VDD), (t1, b0 * VDD)]
    t, cols = pwl_columns([out, ck, rg1, rg0])
    return dat_text(["time", "v(clkout)", "v(xdut.ck)", "v(range1)", "v(range0)"], [t] + cols)


def rails_case(name, odd_code=-1, stopped_code=-1, wrong_code=False):
    return {f"{name}_c{k}.dat": rails_run(k, odd=k == odd_code, stopped=k == stopped_code,
                                          wrong_code=wrong_code) for k in range(4)}


# modes_rails, the 1.1 V runs (rails_mid<code>.dat as the deck writes them): code k over 0 to
# RAILS_MID_TSTOP[k], each file time, CLKOUT, CK, RANGE1, RANGE0, VCTRL. CK rises at 0.05 us + j CK periods
# and CLKOUT toggles 1 ns after each CK rise, as in rails_run; f_mid gives each code's CLKOUT frequency (MHz,
# None for a CLKOUT that stops high after 0.8 us). Against the VDD runs' 2 MHz (rails_good) the ratio is
# 2/f_mid: 1.6 MHz reads 1.25, 1.25 MHz 1.6, 1 MHz 2.0 and 4 MHz 0.5. The windows from 2.5 us hold, for
# 1 MHz at code 00, rises at 3.051 .. 6.051 us (3 periods); for 1.25 MHz at code 11, 3.251, 4.051 and
# 4.851 us (2 periods); for 1.6 MHz, 3 periods or more.
RAILS_MID_TSTOP = (6.2e-6, 5.0e-6, 5.0e-6, 5.0e-6)


def rails_mid_run(code, f_mid, vctrl=1.1):
    t1 = RAILS_MID_TSTOP[code]
    ck_per = 0.5e-6 / (f_mid if f_mid else 2.0)
    ck_r = [RAILS_CK_FIRST + ck_per * j for j in range(int((t1 - RAILS_CK_FIRST) / ck_per) + 1)]
    ck_r = [r for r in ck_r if r < t1 - 60e-9]
    ck = square(ck_r, [r + ck_per / 2 for r in ck_r], t1=t1)
    if f_mid is None:
        out = [(0.0, 0.0), (0.8e-6, 0.0), (0.802e-6, VDD), (t1, VDD)]
    else:
        toggles = [r + 1e-9 for r in ck_r]
        out = square(toggles[0::2], toggles[1::2], t1=t1)
    b1, b0 = (code >> 1) & 1, code & 1
    rg1 = [(0.0, b1 * VDD), (t1, b1 * VDD)]
    rg0 = [(0.0, b0 * VDD), (t1, b0 * VDD)]
    vc = [(0.0, vctrl), (t1, vctrl)]
    t, cols = pwl_columns([out, ck, rg1, rg0, vc])
    return dat_text(["time", "v(clkout)", "v(xdut.ck)", "v(range1)", "v(range0)", "v(vctrl)"], [t] + cols)


def rails_mid_case(name, f_mids, vctrl=1.1):
    return {f"{name}_c{k}.dat": rails_mid_run(k, f_mids[k], vctrl) for k in range(4)}


# modes_range (range.dat as benches/modes_range.sp writes it): time, CLKOUT, CK, RANGE1, RANGE0. CK is a
# list of rises with 50% duty; CLKOUT toggles 1 ns after each CK rise (a divider by 2), so a CLKOUT pulse
# is one CK period and a CLKOUT period two. Each code has its CLKOUT frequency; the CK period changes from
# the first CK rise at or after a change, so the CLKOUT pulse in progress at a change keeps the old code's
# width (a clean step). The RANGE pins move with 2 ns edges at the changes.
RANGE_SEQ = (0b11, 0b00, 0b01, 0b10, 0b11, 0b10, 0b01, 0b00, 0b11)
RANGE_EDGES = (3.0e-6, 9.3e-6, 14.3e-6, 18.5e-6, 22.1e-6, 27.2e-6, 33.6e-6, 41.9e-6)
RANGE_TSTOP = 46.1e-6
RANGE_F = {0b00: 0.5, 0b01: 0.75, 0b10: 1.125, 0b11: 1.6875}     # MHz, steps of x1.5


def range_ck(seq, edges, t_end, f_of_code, first=0.7e-6, short=None, stretch=None, skip=None):
    """CK rises, and the CLKOUT toggle times (1 ns after each CK rise). short = (change index, k, width):
    the k-th CLKOUT pulse that starts after that change lasts `width` (its CK period cut); stretch =
    (change index, k, factor): the k-th CLKOUT period that starts 2 us or more after that change is
    `factor` times as long; skip = (change index, k): CLKOUT misses its toggle at the k-th CK rise after
    that change (one missing pulse)."""
    rises = [first]
    while True:
        r = rises[-1]
        code = seq[sum(1 for e in edges if e <= r)]
        rises.append(r + 0.5e-6 / f_of_code[code])
        if rises[-1] > t_end - 0.1e-6:
            rises.pop()
            break
    toggles = [r + 1e-9 for r in rises]
    if short is not None:
        i, k, width = short
        after = [j for j, r in enumerate(rises) if r >= edges[i]]
        j = after[k]
        shift = width - (rises[j + 1] - rises[j])
        rises = rises[:j + 1] + [r + shift for r in rises[j + 1:]]
        toggles = [r + 1e-9 for r in rises]
    if stretch is not None:
        i, k, factor = stretch
        # CLKOUT rises at every other toggle, from the first: find the k-th rise 2 us or more after the change
        up = [j for j in range(0, len(toggles), 2) if toggles[j] >= edges[i] + 2e-6]
        j = up[k]
        extra = (factor - 1.0) * (toggles[j + 2] - toggles[j])
        rises = rises[:j + 1] + [r + extra / 2 if n == 0 else r + extra
                                 for n, r in enumerate(rises[j + 1:])]
        toggles = [r + 1e-9 for r in rises]
    if skip is not None:
        i, k = skip
        after = [j for j, r in enumerate(rises) if r >= edges[i]]
        toggles = toggles[:after[k]] + toggles[after[k] + 1:]
    return rises, toggles


def range_case(seq=RANGE_SEQ, edges=RANGE_EDGES, t_end=RANGE_TSTOP, f_of_code=RANGE_F, **mods):
    rises, toggles = range_ck(seq, edges, t_end, f_of_code, **mods)
    falls = [a + 0.5 * (b - a) for a, b in zip(rises[:-1], rises[1:])] + [rises[-1] + 50e-9]
    ck = square(rises, falls, t1=t_end)
    clk = square(toggles[0::2], toggles[1::2], t1=t_end)
    pins = []
    for bit in (1, 0):
        lv = [(seq[0] >> bit) & 1]
        pts = [(0.0, lv[0] * VDD)]
        for e, c in zip(edges, seq[1:]):
            b = (c >> bit) & 1
            if b != lv[-1]:
                pts += [(e, lv[-1] * VDD), (e + 2e-9, b * VDD)]
                lv.append(b)
        pts.append((t_end, lv[-1] * VDD))
        pins.append(pts)
    t, cols = pwl_columns([clk, ck] + pins)
    return dat_text(["time", "v(clkout)", "v(xdut.ck)", "v(range1)", "v(range0)"], [t] + cols)


# the small cases of the measurement's own tests: code 00 (1 MHz) to 01 (1.5 MHz) at 4 us, back at 10 us
RANGE_SMALL = dict(seq=(0b00, 0b01, 0b00), edges=(4e-6, 10e-6), t_end=16e-6, f_of_code={0b00: 1.0, 0b01: 1.5})


# modes_ripple: runs lo, hi and rp over 0 to 16.5 us (periods read from 5 to 16.5 us), each file time,
# CLKOUT, VDD. lo 500 ns, hi 490 ns periods (static 10/495 = 2.0202%) with VDD at 1.77 and 1.83 V; rp
# with VDD 1.8 V + 30 mV sin(2 pi 0.62 MHz t) and its periods given as
#   ("sine", a): 495 ns + a sin(2 pi phi), phi the ripple's phase at the period's start (fitted peak to
#                peak 2a);
#   ("spike", "first"|"last"): 495 ns periods but one of 507 ns, first or last in the window;
#   ("const", T): periods of T.
RIPPLE_F, RIPPLE_T1, RIPPLE_W = 0.62e6, 16.5e-6, (5e-6, 16.5e-6)


def ripple_clock(spec):
    r, pers = 0.2e-6, []
    while r < RIPPLE_T1:
        if spec[0] == "sine":
            per = 495e-9 + spec[1] * np.sin(2 * np.pi * ((r * RIPPLE_F) % 1.0))
        elif spec[0] == "const":
            per = spec[1]
        else:
            per = 495e-9
        pers.append(per)
        r += per
    rr, _ = clock_edges(0.2e-6, pers, [0.5] * len(pers))
    if spec[0] == "spike":
        inside = [k for k, x in enumerate(rr) if RIPPLE_W[0] <= x and k + 1 < len(rr) and rr[k + 1] <= RIPPLE_W[1]]
        pers[inside[0] if spec[1] == "first" else inside[-1]] += 12e-9
    rises, falls = clock_edges(0.2e-6, pers, [0.5] * len(pers))
    keep = [k for k, f in enumerate(falls) if f < RIPPLE_T1 - 10e-9]
    return square([rises[k] for k in keep], [falls[k] for k in keep], t1=RIPPLE_T1)


def ripple_run(clock, vdd_mean, amp):
    tv = np.linspace(0.0, RIPPLE_T1, 661)                # 40 points a ripple cycle
    sup = list(zip(tv, vdd_mean + amp * np.sin(2 * np.pi * RIPPLE_F * tv)))
    t, cols = pwl_columns([clock, sup])
    return dat_text(["time", "v(clkout)", "v(vdd)"], [t] + cols)


def ripple_case(name, rp_spec, swap_static=False, rp_amp=0.03, hi_ofs=0.03):
    n = int(RIPPLE_T1 / 490e-9) + 1
    lo = square(*clock_edges(0.2e-6, [500e-9] * n, [0.5] * n), t1=RIPPLE_T1)
    hi = square(*clock_edges(0.2e-6, [490e-9] * n, [0.5] * n), t1=RIPPLE_T1)
    if swap_static:
        lo, hi = hi, lo
    return {f"{name}_lo.dat": ripple_run(lo, VDD - 0.03, 0.0),
            f"{name}_hi.dat": ripple_run(hi, VDD + hi_ofs, 0.0),
            f"{name}_rp.dat": ripple_run(ripple_clock(rp_spec), VDD, rp_amp)}


# lowend: CK with 10 full-swing rises and 2 that stop at 85%, CLKOUT with 5 full-swing rises, 2 to 40 us
def lowend_case():
    ck_pts, clk_pts = [(0.0, VDD)], [(0.0, 0.0)]
    for k in range(12):
        t0 = 2e-6 + 3e-6 * k
        top = VDD if k not in (3, 8) else 0.85 * VDD
        ck_pts += [(t0, ck_pts[-1][1]), (t0 + 2e-9, 0.0), (t0 + 1.5e-6, 0.0), (t0 + 1.5e-6 + 2e-9, top)]
    for k in range(5):
        t0 = 3e-6 + 7e-6 * k
        clk_pts += [(t0, 0.0), (t0 + 2e-9, VDD), (t0 + 3.5e-6, VDD), (t0 + 3.5e-6 + 2e-9, 0.0)]
    ck_pts.append((40.5e-6, ck_pts[-1][1]))
    clk_pts.append((40.5e-6, 0.0))
    t, cols = pwl_columns([ck_pts, clk_pts])
    return dat_text(["time", "v(ck)", "v(clkout)"], [t] + cols)


def post_dats():
    out = {
        "enfall_short_mid.dat": enfall_case(short_copy=15, short_width=12.5e-9, runt_copy=16, runt_level=0.5),
        "enfall_short_end.dat": enfall_case(short_copy=30, short_width=12.5e-9, runt_copy=0, runt_level=0.5),
        "enfall_no_straddle.dat": enfall_case(short_copy=-1, short_width=0, runt_copy=-1, runt_level=0,
                                              straddle=False),
        "restart_high_first.dat": restart_case({1: ("high", 150e-9), 2: ("low", 200e-9)}),
        "restart_low_first.dat": restart_case({1: ("low", 200e-9), 2: ("high", 150e-9)}),
        "restart_not_parked.dat": restart_case({}, park=(True, False, True)),
        "restart_missing_rest.dat": restart_case({}, lows=(20e-9, 200e-9)),
        "lowend.dat": lowend_case(),
        "lowend_short.dat": "\n".join(lowend_case().splitlines()[:-3]) + "\n 1.0e-05 0.0\n",
    }
    out.update(rails_case("rails_odd1_stop3", odd_code=1, stopped_code=3))
    out.update(rails_case("rails_stop0_odd3", odd_code=3, stopped_code=0))
    out.update(rails_case("rails_good"))
    out.update(rails_case("rails_wrong_code", wrong_code=True))
    out["rails_garbled_c2.dat"] = out["rails_good_c2.dat"].replace("e-0", "x-0", 1)
    out.update(rails_mid_case("rails_mid_good", (1.6, 1.6, 1.6, 1.6)))
    out.update(rails_mid_case("rails_mid_slow0", (1.0, 1.6, 1.6, 1.6)))
    out.update(rails_mid_case("rails_mid_slow3", (1.6, 1.6, 1.6, 1.25)))
    out.update(rails_mid_case("rails_mid_fast", (4.0, 4.0, 4.0, 4.0)))
    out.update(rails_mid_case("rails_mid_stop2", (1.6, 1.6, None, 1.6)))
    out.update(rails_mid_case("rails_mid_at_vdd", (1.6, 1.6, 1.6, 1.6), vctrl=VDD))
    out["range_good.dat"] = range_case()
    out["range_short_first.dat"] = range_case(short=(1, 1, 0.2e-6))      # 00 at 0.5 MHz -> 01: a 0.2 us pulse
    out["range_short_last.dat"] = range_case(short=(7, 1, 0.2e-6))       # 00 -> 11: a 0.2 us pulse
    out["range_missing_pulse.dat"] = range_case(skip=(3, 3))
    out["range_wrong_order.dat"] = range_case(seq=(0b11, 0b00, 0b10, 0b01, 0b11, 0b10, 0b01, 0b00, 0b11))
    out["range_small_clean.dat"] = range_case(**RANGE_SMALL)
    out["range_small_short.dat"] = range_case(**RANGE_SMALL, short=(0, 2, 0.2e-6))
    out["range_small_slow_first.dat"] = range_case(**RANGE_SMALL, stretch=(0, 0, 1.05))
    out["range_small_fast_last.dat"] = range_case(**RANGE_SMALL, stretch=(1, 0, 1 / 1.03))
    out["range_garbled.dat"] = out["range_small_clean.dat"].replace("e-0", "x-0", 1)
    out["rails_mid_garbled_c1.dat"] = out["rails_mid_good_c1.dat"].replace("e-0", "x-0", 1)
    out.update(ripple_case("ripple_sine", ("sine", 7.5e-9)))
    out.update(ripple_case("ripple_sine_swapped", ("sine", 7.5e-9), swap_static=True))
    out.update(ripple_case("ripple_spike_first", ("spike", "first")))
    out.update(ripple_case("ripple_spike_last", ("spike", "last")))
    out.update(ripple_case("ripple_harmonic", ("const", 0.5 / RIPPLE_F)))
    out.update(ripple_case("ripple_static_supply", ("sine", 7.5e-9), rp_amp=0.0))
    out.update(ripple_case("ripple_hi_not_raised", ("sine", 7.5e-9), hi_ofs=-0.03))
    out["ripple_garbled_rp.dat"] = out["ripple_sine_rp.dat"].replace("e-0", "x-0", 1)
    return out


DATS = {
    "good.dat": " time v(clkout) i(vdd)\n 0.0e+00 0.0e+00 -1.0e-06\n 1.0e-09 9.0e-01 -2.0e-06\n"
                " 2.0e-09 1.8e+00 -3.0e-06\n",
    "empty.dat": "",
    "header_only.dat": " time v(clkout) i(vdd)\n",
    "nonnumber.dat": " time v(clkout) i(vdd)\n 0.0e+00 0.0e+00 -1.0e-06\n 1.0e-09 9.0e-0x -2.0e-06\n",
    "nan.dat": " time v(clkout) i(vdd)\n 0.0e+00 0.0e+00 -1.0e-06\n 1.0e-09 nan -2.0e-06\n",
    "wrong_columns.dat": " time v(clkout) i(vdd)\n 0.0e+00 0.0e+00 -1.0e-06\n 1.0e-09 9.0e-01\n",
    "wrong_header.dat": " time v(clkout)\n 0.0e+00 0.0e+00\n 1.0e-09 9.0e-01\n",
    "decreasing.dat": " time v(clkout) i(vdd)\n 0.0e+00 0.0e+00 -1.0e-06\n 2.0e-09 9.0e-01 -2.0e-06\n"
                      " 1.0e-09 1.8e+00 -3.0e-06\n",
}


def write_all(folder=HERE):
    folder = Path(folder)
    written = []
    for name, (header, cols, names) in cases().items():
        path = folder / name
        rows = np.column_stack(cols)
        with open(path, "w") as fh:
            fh.write(f"# {header}\n# written by tests/cases/make_cases.py\n")
            fh.write(",".join(names) + "\n")
            for r in rows:
                fh.write(",".join(f"{x:.12g}" for x in r) + "\n")
        written.append(path)
    for name, text in list(DATS.items()) + list(post_dats().items()):
        path = folder / name
        path.write_text(text)
        written.append(path)
    return written


if __name__ == "__main__":
    for p in write_all(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE):
        print(f"{p.name}: {p.stat().st_size} bytes")
