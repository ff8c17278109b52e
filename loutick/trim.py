"""The range trim: which RANGE code a bench runs at (architecture, "The trim").

Each code is judged on two frequencies, f(VCTRL = 1.1 V) and f(VCTRL = 0.5 V), in MHz:

1. the lowest code with f(1.1 V) >= 4.4 MHz and f(0.5 V) <= 0.9 MHz (the 10% margins on both ends;
   design review R17: a rule that stopped at 4.2 MHz never tried the next code, which has the margin);
2. failing that, the lowest code with f(1.1 V) >= 4.0 MHz and f(0.5 V) <= 1.0 MHz (the limits);
3. failing that, the code with the smallest worst shortfall,
   max((4.0 - f_hi)/4.0, (f_lo - 1.0)/1.0, 0), ties to the lower code.

A stalled ring at 0.5 V is a measured 0 MHz and meets the low end; nothing here divides by
f(0.5 V). The lowest working code keeps the tuning gain least.
"""
import math
import operator

GUARD_HI_MHZ, GUARD_LO_MHZ = 4.4, 0.9    # rule 1
LIMIT_HI_MHZ, LIMIT_LO_MHZ = 4.0, 1.0    # rule 2 and the shortfall
CODES = (0, 1, 2, 3)                     # RANGE1:RANGE0, 00 slowest


def _code(code, top=None):
    try:
        c = None if isinstance(code, bool) else operator.index(code)
    except TypeError:
        c = None
    if c is None or c < 0 or (top is not None and c > top):
        raise ValueError(f"trim code must be an integer 0 to {top if top is not None else 'n'}, "
                         f"got {code!r}")
    return c


def _check(code, pair):
    try:
        f_hi, f_lo = (float(x) for x in pair)
    except (TypeError, ValueError):
        raise ValueError(f"code {code}: expected (f_hi_mhz, f_lo_mhz), got {pair!r}") from None
    for name, f in (("f_hi", f_hi), ("f_lo", f_lo)):
        if not math.isfinite(f) or f < 0:
            raise ValueError(f"code {code}: {name} = {f!r} MHz is not a frequency")
    return f_hi, f_lo


def meets_guard(f_hi, f_lo):
    """Rule 1: inside the guard band at both ends."""
    return f_hi >= GUARD_HI_MHZ and f_lo <= GUARD_LO_MHZ


def meets_limits(f_hi, f_lo):
    """Rule 2: inside the limits at both ends."""
    return f_hi >= LIMIT_HI_MHZ and f_lo <= LIMIT_LO_MHZ


def shortfall(f_hi, f_lo):
    """Worst relative miss of the range ends; 0 when both limits are met."""
    return max((LIMIT_HI_MHZ - f_hi) / LIMIT_HI_MHZ, (f_lo - LIMIT_LO_MHZ) / LIMIT_LO_MHZ, 0.0)


def choose_code(results):
    """The trim code for {code: (f_hi_mhz, f_lo_mhz)}; codes may be absent or given in any order."""
    if not results:
        raise ValueError("no trim results to choose from")
    table = sorted((_code(code, 3), _check(code, pair)) for code, pair in results.items())
    for rule in (meets_guard, meets_limits):
        for code, (f_hi, f_lo) in table:
            if rule(f_hi, f_lo):
                return code
    return min(table, key=lambda item: (shortfall(*item[1]), item[0]))[0]


def trim(simulate_hi, simulate_lo, codes=CODES):
    """Simulate codes from the lowest upward and choose one, as choose_code would on every code.

    simulate_hi(code) and simulate_lo(code) return f(1.1 V) and f(0.5 V) in MHz. A code whose
    f(1.1 V) is under LIMIT_HI_MHZ meets neither rule 1 nor rule 2 whatever its f(0.5 V), so its
    f(0.5 V) is simulated only if rule 3 is reached (no code meets rule 1 or 2), where it sets the
    code's shortfall. The search stops at the first code inside the guard band (rule 1 can pick no
    lower one). Returns (code, {code: (f_hi_mhz, f_lo_mhz)}), where f_lo_mhz is None for a code whose
    f(0.5 V) was not needed.
    """
    order = sorted(_code(c, 3) for c in codes)
    if not order:
        raise ValueError("no trim codes to simulate")
    if len(set(order)) != len(order):
        raise ValueError(f"trim codes repeat: {list(codes)!r}")
    f_hi, f_lo = {}, {}
    for code in order:
        f_hi[code] = _check(code, (simulate_hi(code), 0.0))[0]
        if f_hi[code] < LIMIT_HI_MHZ:
            continue
        f_lo[code] = _check(code, (f_hi[code], simulate_lo(code)))[1]
        if meets_guard(f_hi[code], f_lo[code]):
            break
    known = {c: (f_hi[c], f_lo[c]) for c in f_lo}
    if not any(meets_guard(*p) or meets_limits(*p) for p in known.values()):
        for code in f_hi:              # rule 3: every code's shortfall, so every f(0.5 V)
            if code not in f_lo:
                f_lo[code] = _check(code, (f_hi[code], simulate_lo(code)))[1]
        known = {c: (f_hi[c], f_lo[c]) for c in f_hi}
    return choose_code(known), {c: (f_hi[c], f_lo.get(c)) for c in f_hi}


def code_bits(code):
    """The code as the RANGE1:RANGE0 pin pattern, e.g. 1 -> '01'."""
    return format(_code(code, 3), "02b")
