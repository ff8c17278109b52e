"""Measurements of the div2 design decks (benches/blocks/div2_*.sp).

Each deck runs one transient with several bench copies of div2 side by side and writes the few
nodes it needs with wrdata (one time column, named vectors); its control block then calls

    python3 div2_check.py MODE DATAFILE COPY [COPY ...]

and this script prints `name = value` lines into the run's log. Every level is read at 50% of
VDD (VDD taken from the run's own supply node), edges at 10% and 90%. A copy whose waveform lacks
an edge that the measure needs is an error: the script prints `ERROR: ...` and exits non-zero,
never a pass or a zero.

MODE and COPY:
  clock    NAME:FCK:DUTY[:idd] (CK frequency in Hz, CK duty 0..1) divide ratio, CLKOUT duty, edges,
                              delays from CK's rising edge; with :idd also the copy's supply
                              current over a whole number (at least 10) of CLKOUT periods
  enfall   NAME               EN falls once while running: shortest CLKOUT high pulse times f,
                              CLKOUT after the reset, reset against CLKOUT's last fall
  enpulse  NAME               EN rises from reset, then one short EN low pulse: EN to ENQ delay,
                              shortest high pulse times f, divide ratio after the pulse
  powerup  NAME               VDD ramps with EN tied to it: divide ratio and ENQ once VDD is up
Vectors per copy NAME: v(ck_NAME) (CK at the div2 pin), v(out_NAME) (CLKOUT), v(enq_NAME),
v(en_NAME) (EN at the div2 pin), v(vdd_NAME) (the copy's rail), and for a clock copy marked
:idd, i(vdd_NAME) (the copy's supply source current).
ngspice prints its progress without line ends, so the output starts with an empty line.
"""
import sys

import numpy as np


class MeasureError(Exception):
    pass


def load(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: {name: array}."""
    with open(path) as f:
        head = f.readline().split()
    if not head or head[0] != "time":
        raise MeasureError(f"{path}: no wrdata header with a time column")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(head) or data.shape[0] < 10:
        raise MeasureError(f"{path}: {data.shape} does not match header {head}")
    vecs = {name.lower(): data[:, k] for k, name in enumerate(head)}
    t = vecs["time"]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return vecs


def vec(vecs, name):
    key = name.lower()
    if key not in vecs:
        raise MeasureError(f"vector {name} not in the data (have {', '.join(sorted(vecs))})")
    return vecs[key]


def crossings(t, v, level, rising):
    """Times where v crosses level, rising or falling, by linear interpolation."""
    a, b = v[:-1], v[1:]
    if rising:
        idx = np.nonzero((a < level) & (b >= level))[0]
    else:
        idx = np.nonzero((a > level) & (b <= level))[0]
    ta, tb, va, vb = t[idx], t[idx + 1], a[idx], b[idx]
    return ta + (level - va) * (tb - ta) / (vb - va)


def high_pulses(t, v, vdd, t0=0.0):
    """High pulses at 50% after t0: list of (t_rise, t_fall); a pulse still high at the end is left
    out, a fall before the first rise too."""
    r = crossings(t, v, 0.5 * vdd, True)
    f = crossings(t, v, 0.5 * vdd, False)
    r = r[r >= t0]
    out = []
    for tr in r:
        later = f[f > tr]
        if len(later):
            out.append((tr, later[0]))
    return out


def runts(t, v, vdd, t0=0.0):
    """Excursions that leave one rail (cross 10% up or 90% down) and come back without reaching the
    other (90% or 10%): counted on CLKOUT, they are the runts that a 50% reading alone misses."""
    sel = t >= t0
    t, v = t[sel], v[sel]
    lo, hi = 0.1 * vdd, 0.9 * vdd
    state = None  # 'low' or 'high' rail last touched
    leaving = None
    n = 0
    for x in v:
        if x <= lo:
            if state == "low" and leaving == "up":
                n += 1
            state, leaving = "low", None
        elif x >= hi:
            if state == "high" and leaving == "down":
                n += 1
            state, leaving = "high", None
        else:
            if state == "low":
                leaving = "up"
            elif state == "high":
                leaving = "down"
    return n


def edge_time(t, v, vdd, t_from, rising, lo=0.1, hi=0.9):
    """10-90% (rising) or 90-10% (falling) time of the first edge after t_from."""
    a = crossings(t, v, lo * vdd, rising)
    b = crossings(t, v, hi * vdd, rising)
    first, second = (a, b) if rising else (b, a)
    first = first[first > t_from]
    if not len(first):
        raise MeasureError("no edge after %.3g s" % t_from)
    second = second[second > first[0]]
    if not len(second):
        raise MeasureError("edge after %.3g s does not complete" % t_from)
    return second[0] - first[0]


def rail(vecs, name):
    """The copy's VDD once up: the median of its rail over the last half of the run."""
    t = vec(vecs, "time")
    v = vec(vecs, f"v(vdd_{name})")
    vdd = float(np.median(v[t >= 0.5 * t[-1]]))
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"copy {name}: rail reads {vdd:.3f} V")
    return vdd


def ck_period(t, ck, vdd, t0):
    r = crossings(t, ck, 0.5 * vdd, True)
    r = r[r >= t0]
    if len(r) < 3:
        raise MeasureError("fewer than 3 CK rising edges in the window")
    return float(np.mean(np.diff(r))), r


def ratios(out_rises, tck):
    """CLKOUT period over CK period, cycle by cycle."""
    if len(out_rises) < 3:
        raise MeasureError("fewer than 3 CLKOUT rising edges in the window")
    return np.diff(out_rises) / tck


def emit(name, value, fmt="%.4g"):
    print(f"{name} = {fmt % value}")


# ---------------------------------------------------------------------------- modes

def mode_clock(vecs, copies):
    t = vec(vecs, "time")
    lines = []
    worst_mis = None
    edge_rows = []
    for spec in copies:
        parts = spec.split(":")
        try:
            name, fck, duty = parts[0], float(parts[1]), float(parts[2])
        except (ValueError, IndexError):
            raise MeasureError(f"copy spec {spec!r} is not NAME:FCK:DUTY[:idd]")
        want_idd = parts[3:] == ["idd"]
        if len(parts) > 3 and not want_idd:
            raise MeasureError(f"copy spec {spec!r}: unknown flag")
        vdd = rail(vecs, name)
        ck = vec(vecs, f"v(ck_{name})")
        out = vec(vecs, f"v(out_{name})")
        ien = crossings(t, vec(vecs, f"v(en_{name})"), 0.5 * vdd, True)
        if not len(ien):
            raise MeasureError(f"copy {name}: EN never rises")
        # measure from two CLKOUT periods after EN rose
        t0 = ien[0] + 4.0 / fck
        tck, ckr = ck_period(t, ck, vdd, t0)
        if abs(tck * fck - 1) > 0.01:
            raise MeasureError(f"copy {name}: CK period {tck:.4g} s against {1 / fck:.4g} s")
        ckp = high_pulses(t, ck, vdd, t0)
        ck_duty = np.mean([p[1] - p[0] for p in ckp]) / tck
        if abs(ck_duty - duty) > 0.02:
            raise MeasureError(f"copy {name}: CK duty {ck_duty:.3f} against {duty:.3f}")
        pul = high_pulses(t, out, vdd, t0)
        rises = np.array([p[0] for p in pul])
        rr = ratios(rises, tck)
        per = float(np.mean(np.diff(rises)))
        high = float(np.mean([p[1] - p[0] for p in pul[:-1]]))
        lines += [
            (f"ck_duty_pct_{name}", 100 * ck_duty, "%.2f"),
            (f"div2_ratio_{name}", per / tck, "%.5f"),
            (f"div2_ratio_min_{name}", rr.min(), "%.5f"),
            (f"div2_ratio_max_{name}", rr.max(), "%.5f"),
            (f"clkout_duty_pct_{name}", 100 * high / per, "%.3f"),
            (f"clkout_periods_{name}", len(rr), "%d"),
            (f"clkout_runts_{name}", runts(t, out, vdd, t0), "%d"),
        ]
        # delays: CK rising (50%) to the next CLKOUT crossing (50%), within one CK period
        ofr = crossings(t, out, 0.5 * vdd, True)
        off = crossings(t, out, 0.5 * vdd, False)
        drise, dfall = [], []
        for tc in ckr[:-1]:
            nr = ofr[(ofr > tc) & (ofr < tc + tck)]
            nf = off[(off > tc) & (off < tc + tck)]
            if len(nr) + len(nf) != 1:
                raise MeasureError(f"copy {name}: CK edge at {tc:.4g} s gives {len(nr) + len(nf)} CLKOUT edges")
            (drise if len(nr) else dfall).append((nr if len(nr) else nf)[0] - tc)
        if len(drise) < 2 or len(dfall) < 2:
            raise MeasureError(f"copy {name}: too few CLKOUT edges for delays")
        mis = float(np.mean(drise) - np.mean(dfall))
        tr = float(np.mean([edge_time(t, out, vdd, p[0] - 0.5 / fck, True) for p in pul[1:4]]))
        tf = float(np.mean([edge_time(t, out, vdd, p[0], False) for p in pul[1:4]]))
        lines += [
            (f"delay_rise_ns_{name}", 1e9 * np.mean(drise), "%.3f"),
            (f"delay_fall_ns_{name}", 1e9 * np.mean(dfall), "%.3f"),
            (f"delay_mismatch_ns_{name}", 1e9 * mis, "%.3f"),
            (f"clkout_rise_ns_{name}", 1e9 * tr, "%.3f"),
            (f"clkout_fall_ns_{name}", 1e9 * tf, "%.3f"),
        ]
        if worst_mis is None or abs(mis) > abs(worst_mis):
            worst_mis = mis
        edge_rows.append((tr, tf))
        # supply current over a whole number of CLKOUT periods (at least 10)
        if want_idd:
            i = -vec(vecs, f"i(vdd_{name})")
            n = len(rises) - 1
            if n < 10:
                raise MeasureError(f"copy {name}: {n} CLKOUT periods for the current, need 10")
            ta, tb = rises[0], rises[-1]
            sel = (t >= ta) & (t <= tb)
            avg = np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0])
            lines += [(f"idd_ua_{name}", 1e6 * avg, "%.4f"), (f"idd_periods_{name}", n, "%d")]
    for row in lines:
        emit(*row)
    emit("delay_mismatch_worst_ns", 1e9 * worst_mis, "%.3f")
    emit("clkout_rise_worst_ns", 1e9 * max(r[0] for r in edge_rows), "%.3f")
    emit("clkout_fall_worst_ns", 1e9 * max(r[1] for r in edge_rows), "%.3f")


def mode_enfall(vecs, copies):
    t = vec(vecs, "time")
    worst_x, worst_after, worst_gap = None, None, None
    for name in copies:
        vdd = rail(vecs, name)
        ck, out = vec(vecs, f"v(ck_{name})"), vec(vecs, f"v(out_{name})")
        en, enq = vec(vecs, f"v(en_{name})"), vec(vecs, f"v(enq_{name})")
        er = crossings(t, en, 0.5 * vdd, True)
        ef = crossings(t, en, 0.5 * vdd, False)
        if not len(er):
            raise MeasureError(f"copy {name}: EN never rises")
        ef = ef[ef > er[0]]
        if len(ef) != 1:
            raise MeasureError(f"copy {name}: {len(ef)} EN falls after the rise, need 1")
        tef = ef[0]
        tck, ckr = ck_period(t, ck, vdd, er[0])
        f = 1.0 / (2 * tck)
        qf = crossings(t, enq, 0.5 * vdd, False)
        qf = qf[qf > er[0]]
        if len(qf) != 1:
            raise MeasureError(f"copy {name}: ENQ falls {len(qf)} times after EN rose, need 1")
        tqf = qf[0]
        pul = high_pulses(t, out, vdd, er[0])
        if len(pul) < 2:
            raise MeasureError(f"copy {name}: fewer than 2 CLKOUT pulses while running")
        widths = np.array([p[1] - p[0] for p in pul])
        xf = float(widths.min() * f)
        # the CLKOUT fall that precedes the reset, and CLKOUT after it
        falls = np.array([p[1] for p in pul])
        before = falls[falls <= tqf + 5e-9]
        last_fall = before[-1] if len(before) else float("nan")
        gap = tqf - last_fall
        after = t > tqf + 20e-9
        if not np.any(after):
            raise MeasureError(f"copy {name}: run ends before the reset settles")
        vmax_after = float(out[after].max())
        n_after = int(np.sum(np.array([p[0] for p in pul]) > tqf))
        # phase of EN's fall within the CLKOUT period: from the last CLKOUT rise before it
        rises = np.array([p[0] for p in pul])
        prev = rises[rises <= tef]
        phase = (tef - prev[-1]) * f * 360 if len(prev) else float("nan")
        # the CK rising edge nearest EN's fall, from EN's fall (the n1 case reads +1 ns)
        nxt = ckr[ckr > tef - 0.5 * tck]
        to_ck = nxt[0] - tef
        emit(f"enfall_{name}_phase_deg", phase, "%.1f")
        emit(f"enfall_{name}_ckrise_after_en_ns", 1e9 * to_ck, "%.3f")
        emit(f"enfall_{name}_min_high_xf", xf, "%.4f")
        emit(f"enfall_{name}_reset_after_fall_ns", 1e9 * gap, "%.3f")
        emit(f"enfall_{name}_clkout_max_after_v", vmax_after, "%.4f")
        emit(f"enfall_{name}_pulses_after_reset", n_after, "%d")
        emit(f"enfall_{name}_runts", runts(t, out, vdd, er[0]), "%d")
        worst_x = xf if worst_x is None else min(worst_x, xf)
        worst_after = vmax_after if worst_after is None else max(worst_after, vmax_after)
        worst_gap = gap if worst_gap is None or not (gap >= worst_gap) else worst_gap
    emit("enfall_min_high_xf", worst_x, "%.4f")
    emit("enfall_clkout_max_after_v", worst_after, "%.4f")
    emit("enfall_reset_after_fall_min_ns", 1e9 * worst_gap, "%.3f")


def mode_enpulse(vecs, copies):
    t = vec(vecs, "time")
    worst_x, rmin, rmax, dmax = None, None, None, None
    for name in copies:
        vdd = rail(vecs, name)
        ck, out = vec(vecs, f"v(ck_{name})"), vec(vecs, f"v(out_{name})")
        en, enq = vec(vecs, f"v(en_{name})"), vec(vecs, f"v(enq_{name})")
        er = crossings(t, en, 0.5 * vdd, True)
        ef = crossings(t, en, 0.5 * vdd, False)
        if len(er) != 2 or len(ef) != 1 or not (er[0] < ef[0] < er[1]):
            raise MeasureError(f"copy {name}: EN must rise, fall once and rise again")
        qr = crossings(t, enq, 0.5 * vdd, True)
        qr0 = qr[qr > er[0]]
        if not len(qr0):
            raise MeasureError(f"copy {name}: ENQ never rises after EN")
        d = qr0[0] - er[0]
        pre = (t > er[0] - 50e-9) & (t < er[0] - 5e-9)
        if not np.any(pre):
            raise MeasureError(f"copy {name}: no samples before EN rises")
        enq_reset = float(enq[pre].max())
        tck, ckr = ck_period(t, ck, vdd, er[0])
        f = 1.0 / (2 * tck)
        pul = high_pulses(t, out, vdd, er[0])
        widths = np.array([p[1] - p[0] for p in pul])
        if len(widths) < 4:
            raise MeasureError(f"copy {name}: fewer than 4 CLKOUT pulses")
        xf = float(widths.min() * f)
        rises = np.array([p[0] for p in pul])
        after = rises[rises > er[1]]
        rr = ratios(after, tck)
        qf = crossings(t, enq, 0.5 * vdd, False)
        taken = int(np.sum(qf > er[0]))
        width = ef[0] - er[1]
        prev = rises[rises <= ef[0]]
        phase = (ef[0] - prev[-1]) * f * 360 if len(prev) else float("nan")
        end = t > t[-1] - 20e-9
        emit(f"enpulse_{name}_phase_deg", phase, "%.1f")
        emit(f"enpulse_{name}_width_ns", -1e9 * width, "%.2f")
        emit(f"enpulse_{name}_reset_taken", taken, "%d")
        emit(f"enpulse_{name}_min_high_xf", xf, "%.4f")
        emit(f"enpulse_{name}_ratio_min", rr.min(), "%.5f")
        emit(f"enpulse_{name}_ratio_max", rr.max(), "%.5f")
        emit(f"enpulse_{name}_runts", runts(t, out, vdd, er[0]), "%d")
        emit(f"enrise_{name}_enq_before_v", enq_reset, "%.4f")
        emit(f"enrise_{name}_en_to_enq_ns", 1e9 * d, "%.3f")
        emit(f"enrise_{name}_enq_high_v", float(enq[end].min()), "%.4f")
        worst_x = xf if worst_x is None else min(worst_x, xf)
        rmin = rr.min() if rmin is None else min(rmin, rr.min())
        rmax = rr.max() if rmax is None else max(rmax, rr.max())
        dmax = d if dmax is None else max(dmax, d)
    emit("enpulse_min_high_xf", worst_x, "%.4f")
    emit("enpulse_ratio_min", rmin, "%.5f")
    emit("enpulse_ratio_max", rmax, "%.5f")
    emit("enrise_en_to_enq_max_ns", 1e9 * dmax, "%.3f")


def mode_powerup(vecs, copies):
    t = vec(vecs, "time")
    for name in copies:
        vdd = rail(vecs, name)
        ck, out = vec(vecs, f"v(ck_{name})"), vec(vecs, f"v(out_{name})")
        enq = vec(vecs, f"v(enq_{name})")
        v = vec(vecs, f"v(vdd_{name})")
        up = np.nonzero(v >= 0.99 * vdd)[0]
        if not len(up):
            raise MeasureError(f"copy {name}: rail never reaches 99%")
        tup = t[up[0]]
        tck, ckr = ck_period(t, ck, vdd, tup)
        rises = np.array([p[0] for p in high_pulses(t, out, vdd, ckr[0])])
        rr = ratios(rises, tck)
        widths = np.array([p[1] - p[0] for p in high_pulses(t, out, vdd, ckr[0])])
        emit(f"powerup_{name}_rail_up_us", 1e6 * tup, "%.3f")
        emit(f"powerup_{name}_ratio_min", rr.min(), "%.5f")
        emit(f"powerup_{name}_ratio_max", rr.max(), "%.5f")
        emit(f"powerup_{name}_periods", len(rr), "%d")
        emit(f"powerup_{name}_min_high_xf", widths.min() / (2 * tck), "%.4f")
        emit(f"powerup_{name}_enq_min_v", float(enq[t >= tup].min()), "%.4f")
        emit(f"powerup_{name}_runts", runts(t, out, vdd, ckr[0]), "%d")


MODES = {"clock": mode_clock, "enfall": mode_enfall, "enpulse": mode_enpulse, "powerup": mode_powerup}


def main(argv):
    print()
    if len(argv) < 4 or argv[1] not in MODES:
        print("ERROR: usage: div2_check.py {%s} DATAFILE COPY [COPY ...]" % "|".join(MODES))
        return 2
    try:
        vecs = load(argv[2])
        MODES[argv[1]](vecs, argv[3:])
    except (MeasureError, OSError, ValueError) as e:
        print(f"ERROR: div2_check {argv[1]}: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
