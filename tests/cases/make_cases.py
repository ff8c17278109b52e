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

    # a current ramp, -2 uA at 0 to -7 uA at 10 us, on an uneven time grid
    t = np.array([0.0, 0.37e-6, 1.0e-6, 2.2e-6, 2.9e-6, 4.1e-6, 5.0e-6, 5.3e-6, 7.7e-6, 10e-6])
    i = -(2.0 + 0.5e6 * t) * 1e-6
    out["ramp_current.csv"] = (
        "i = -(2 + 0.5*t/us) uA on an uneven grid, 0 to 10 us; mean over [2, 6] us = -4.000 uA",
        (t, i), ("t_s", "i_a"))
    return {k: (v[0], v[1], v[2] if len(v) > 2 else ("t_s", "v")) for k, v in out.items()}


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
    for name, text in DATS.items():
        path = folder / name
        path.write_text(text)
        written.append(path)
    return written


if __name__ == "__main__":
    for p in write_all(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE):
        print(f"{p.name}: {p.stat().st_size} bytes")
