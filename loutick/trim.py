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


def trim(simulate, codes=CODES):
    """Simulate codes from the lowest upward and choose one.

    simulate(code) returns (f_hi_mhz, f_lo_mhz). The search stops at the first code inside the
    guard band (rule 1 can pick no lower one); otherwise every code is simulated.
    Returns (code, {code: (f_hi_mhz, f_lo_mhz)}).
    """
    order = sorted(_code(c, 3) for c in codes)
    if not order:
        raise ValueError("no trim codes to simulate")
    if len(set(order)) != len(order):
        raise ValueError(f"trim codes repeat: {list(codes)!r}")
    results = {}
    for code in order:
        results[code] = _check(code, simulate(code))
        if meets_guard(*results[code]):
            break
    return choose_code(results), results


def code_bits(code):
    """The code as the RANGE1:RANGE0 pin pattern, e.g. 1 -> '01'."""
    return format(_code(code, 3), "02b")
