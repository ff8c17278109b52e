"""loutick's model of CLKOUT frequency against VCTRL, RANGE code and supply (figures from it are "model").

The model is four equations, each with its parameters from a block simulation at the condition (corner,
supply, temperature) it is wanted at (loutick/blockruns.py), never from the whole clock it is compared
with:

    I1(VCTRL)    = I_VBN,00(VCTRL) - IFLOOR
                   vtoi's unit current: the current into the ring's VBN port at code 00 (vtoi's 8 output
                   units over its 8 diode units) less the floor, read from vtoi's simulated curve (a .dc of
                   the top cell with EN low). Its line I1 = G (VCTRL - V0), fitted over VFIT, gives the
                   figures V0, G and R = 1/G (R = n Rstring: the follower's slope with body effect).
    IRING        = w(code) I1(VCTRL) + IFLOOR(IRING)
                   w: the group currents per code over code 00's (8, 12, 18, 27 units: 1, 1.5, 2.25,
                   3.375 by design), least squares over the sweep; IFLOOR: bias's floor current, which
                   yields to the current into VBN (ip/bias.spice: a quarter of VBN's current is taken out
                   of it). The sweep reads it in its own lead (a second 0 V probe, in bias's IFLOOR port),
                   and IFLOOR(I) is code 00's floor against its whole current into VBN, so IRING is the
                   root of I = w I1 + IFLOOR(I) (IFLOOR falls as I rises: one root). Given only the
                   currents into VBN, IFLOOR is a constant, the current at VCTRL 0 V, code 00 (the
                   follower is off there), as for a floor that does not yield.
    f_ck         = K(I) I [1 + s (VDD - VDD0)]
                   the ring with the Schmitt (CK = the ring's frequency), fed I = IRING at VBN. K(I), the
                   frequency per unit current, is read from ring runs at several currents at VDD0 and
                   interpolated in ln I (monotone cubic, never extrapolated). K rises as I falls (the
                   small-current term, -dlnK/dlnI: a stage's trips sit an n Ut ln I below VDD - |Vtp|,
                   so its swing and its charge per period shrink at low current). s, the supply term,
                   is the relative change of f_ck per volt of VDD from ring runs at 1.71 and 1.89 V.
    f            = f_ck / 2
                   div2, 50% duty.

Noise: the phase-noise estimate's figures (the ISF's rms and dc parts, the ring devices' and IRING's
current noise densities) are plain fields of Noise, None until the pnoise bench fills them;
Noise.l_dbchz turns them into L(foff) at an operating point of the model, for a frequency-locked loop.

Everything raises ModelError (a ValueError) on input it cannot use: missing, non-finite or non-increasing
data, a current or VCTRL outside what the block runs covered.
"""
import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from loutick import measure, trim

CODES = (0, 1, 2, 3)             # RANGE1:RANGE0, 00 slowest
DIVIDE = 2                       # CLKOUT = CK / 2 (div2)
VFIT = (0.8, 1.1)                # V: VCTRL span of vtoi's fitted line (linear there at every corner)
W_MIN_A = 20e-9                  # A: sweep points with I1 under this are left out of the weights' fit
SUPPLY_LO, SUPPLY_HI = 1.71, 1.89   # V: the specification's supply range, for the supply term
EDGE_REL = 1e-6                  # relative slack at the ends of a covered range (rounding, root finding)


class ModelError(ValueError):
    """Data the model cannot be built from, or a point outside what its block runs covered."""


def _array(x, name, positive=False):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not numbers") from None
    if a.ndim != 1 or a.size == 0:
        raise ModelError(f"{name}: expected a non-empty 1-D array, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ModelError(f"{name}: NaN or infinite value")
    if positive and np.any(a <= 0):
        raise ModelError(f"{name}: a value is not positive (least {a.min()!r})")
    return a


def _number(x, name, positive=False):
    return measure._number(x, name, positive, error=ModelError)


def _increasing(a, name):
    if a.size > 1 and not np.all(np.diff(a) > 0):
        k = int(np.argmin(np.diff(a)))
        raise ModelError(f"{name} does not increase at index {k} ({a[k]!r} then {a[k + 1]!r})")


def _code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or int(code) not in CODES:
        raise ModelError(f"code must be one of {CODES}, got {code!r}")
    return int(code)


def fit_line(v, i, lo=VFIT[0], hi=VFIT[1]):
    """(V0, G): the least-squares line I = G (V - V0) through the points with lo <= V <= hi."""
    v = _array(v, "vctrl")
    i = _array(i, "current")
    if v.size != i.size:
        raise ModelError(f"vctrl has {v.size} points but the current {i.size}")
    sel = (v >= lo - 1e-9) & (v <= hi + 1e-9)
    if np.count_nonzero(sel) < 3:
        raise ModelError(f"fewer than three points in {lo:g} to {hi:g} V for vtoi's line")
    g, c = np.polyfit(v[sel], i[sel], 1)
    if not g > 0:
        raise ModelError(f"vtoi's current does not rise with VCTRL over {lo:g} to {hi:g} V (slope {g!r})")
    return float(-c / g), float(g)


def code_weights(vctrl, i_vbn, w_min=W_MIN_A, i_floor=None):
    """({code: w}, {code: floor}) from the currents into VBN per code over a common VCTRL sweep.

    Each code's floor is its current at the sweep's first point (VCTRL 0 V, the follower off), or, with
    i_floor (the floor's own current per code and point), that current point by point; w is the
    least-squares ratio of its current above its floor to code 00's, over the points where code 00's is
    at least w_min above its floor. Code 00 is the unit (w = 1) and must be there. The floors returned
    are those at the sweep's first point.
    """
    v = _array(vctrl, "vctrl")
    _increasing(v, "vctrl")
    if 0 not in i_vbn:
        raise ModelError("code 00's current is needed: it is the unit of the weights")
    base = _array(i_vbn[0], "code 00 current", positive=True)
    if base.size != v.size:
        raise ModelError(f"code 00: {base.size} currents for {v.size} VCTRL points")
    fl = _floor_of(i_floor, 0, base)
    i1 = base - fl
    sel = i1 >= w_min
    if np.count_nonzero(sel) < 3:
        raise ModelError(f"code 00's current rises {w_min * 1e9:g} nA above its floor at fewer than three "
                         "sweep points: no weights")
    weights, floors = {}, {}
    for code, cur in sorted(i_vbn.items()):
        code = _code(code)
        c = _array(cur, f"code {code:02b} current", positive=True)
        if c.size != v.size:
            raise ModelError(f"code {code:02b}: {c.size} currents for {v.size} VCTRL points")
        cf = _floor_of(i_floor, code, c)
        floors[code] = float(cf[0])
        weights[code] = float(np.dot(c[sel] - cf[sel], i1[sel]) / np.dot(i1[sel], i1[sel]))
        if not weights[code] > 0:
            raise ModelError(f"code {code:02b}: weight {weights[code]!r} is not positive")
    return weights, floors


def _floor_of(i_floor, code, total):
    """The floor's current for a code, checked against that code's current into VBN; without i_floor, a
    constant: that code's current at the sweep's first point (VCTRL 0 V, the follower off)."""
    if i_floor is None:
        return np.full(total.size, total[0])
    if code not in i_floor:
        raise ModelError(f"code {code:02b}: no floor current")
    f = _array(i_floor[code], f"code {code:02b} floor current")
    if f.size != total.size:
        raise ModelError(f"code {code:02b}: {f.size} floor currents for {total.size} points")
    if np.any(f < 0) or np.any(f > total):
        raise ModelError(f"code {code:02b}: the floor current is negative or above the whole current into VBN")
    return f


class Vtoi:
    """I1(VCTRL) and IRING = w(code) I1 + IFLOOR(IRING) from vtoi's sweep (currents into VBN per code, A;
    with i_floor, the floor's own current per code, A, and without it a constant floor)."""

    def __init__(self, vctrl, i_vbn, vfit=VFIT, i_floor=None):
        self.vctrl = _array(vctrl, "vctrl")
        _increasing(self.vctrl, "vctrl")
        self.weights, self.floors = code_weights(self.vctrl, i_vbn, i_floor=i_floor)
        self.i00 = _array(i_vbn[0], "code 00 current", positive=True)
        self.fl00 = _floor_of(i_floor, 0, self.i00)
        self.ifloor = float(self.fl00[0])
        self.v0, self.slope = fit_line(self.vctrl, self.i00 - self.fl00, *vfit)
        self.vfit = tuple(vfit)
        # the simulated curve, monotone cubic in ln I (exact for the exponential foot, smooth above it)
        self._ln_i00 = PchipInterpolator(self.vctrl, np.log(self.i00), extrapolate=False)
        # the floor against code 00's whole current into VBN (which rises with VCTRL), held at its ends
        self._fl_i = (self.i00, self.fl00)

    def floor_at(self, i_total):
        """IFLOOR (A) when the whole current into VBN is i_total (A): code 00's floor at that current."""
        return float(np.interp(i_total, *self._fl_i))

    @property
    def r_ohm(self):
        """R = 1/G of the fitted line: n times the resistor string (the follower's body effect)."""
        return 1.0 / self.slope

    def _v(self, vctrl):
        v = _number(vctrl, "vctrl")
        lo, hi = self.vctrl[0], self.vctrl[-1]
        span = EDGE_REL * max(abs(lo), abs(hi), 1.0)
        if v < lo - span or v > hi + span:
            raise ModelError(f"VCTRL {v:g} V lies outside vtoi's sweep, {lo:g} to {hi:g} V")
        return min(max(v, lo), hi)

    def i1(self, vctrl):
        """vtoi's unit current (A) at VCTRL: code 00's current into VBN less its floor there."""
        v = self._v(vctrl)
        return max(float(np.exp(self._ln_i00(v))) - float(np.interp(v, self.vctrl, self.fl00)), 0.0)

    def iring(self, vctrl, code):
        """IRING + IFLOOR (A), all the current into the ring's VBN port: the root I of
        I = w(code) I1 + IFLOOR(I)."""
        code = _code(code)
        if code not in self.weights:
            raise ModelError(f"code {code:02b} was not swept")
        base = self.weights[code] * self.i1(vctrl)
        lo, hi = base + self.fl00.min(), base + self.fl00.max()
        if hi - lo <= 1e-6 * max(hi, 1e-15):
            return lo
        # I - base - IFLOOR(I) rises with I (IFLOOR does not rise): one root between lo and hi; at either
        # end it may already be zero to rounding (where the floor has gone, IFLOOR(lo) is its least value)
        g = lambda i: i - base - self.floor_at(i)
        if g(lo) >= 0:
            return lo
        if g(hi) <= 0:
            return hi
        return float(brentq(g, lo, hi, xtol=1e-18, rtol=1e-12))


class Ring:
    """f_ck(I, VDD) = K(I) I [1 + s (VDD - VDD0)] from ring runs: currents (A) and CK frequencies (MHz)
    at VDD0, and the supply term s (1/V)."""

    def __init__(self, i_a, f_ck_mhz, vdd0, supply_per_v):
        i = _array(i_a, "ring currents", positive=True)
        f = _array(f_ck_mhz, "ring frequencies", positive=True)
        if i.size != f.size:
            raise ModelError(f"{i.size} ring currents but {f.size} frequencies")
        if i.size < 2:
            raise ModelError("the ring needs runs at two currents or more")
        order = np.argsort(i)
        self.i_a, self.f_ck = i[order], f[order]
        _increasing(self.i_a, "ring currents")
        _increasing(self.f_ck, "the ring's frequency against its current")
        self.vdd0 = _number(vdd0, "vdd0", positive=True)
        self.supply_per_v = _number(supply_per_v, "supply term")
        self._ln_k = PchipInterpolator(np.log(self.i_a), np.log(self.f_ck / (self.i_a * 1e6)),
                                       extrapolate=False)

    @classmethod
    def from_runs(cls, runs, supply_runs, vdd0):
        """runs: (I, f_ck) pairs at vdd0; supply_runs: two (VDD, I, f_ck) at one current I, at other supplies.
        s = (f_b - f_a) / ((VDD_b - VDD_a) f0(I)), with f0 the runs' own frequency at I and vdd0."""
        runs = list(runs)
        if not runs:
            raise ModelError("no ring runs")
        ring0 = cls([r[0] for r in runs], [r[1] for r in runs], vdd0, 0.0)
        s = supply_term(supply_runs, ring0)
        return cls(ring0.i_a, ring0.f_ck, vdd0, s)

    def span(self):
        return float(self.i_a[0]), float(self.i_a[-1])

    def _i(self, i_a):
        i = _number(i_a, "current", positive=True)
        lo, hi = self.span()
        if i < lo * (1 - EDGE_REL) or i > hi * (1 + EDGE_REL):
            raise ModelError(f"{i * 1e9:.3f} nA lies outside the ring runs' {lo * 1e9:.3f} to {hi * 1e9:.3f} nA")
        return min(max(i, lo), hi)

    def k_mhz_per_ua(self, i_a):
        """K(I): CK frequency per unit current at VDD0, MHz/uA."""
        return float(np.exp(self._ln_k(math.log(self._i(i_a)))))

    def small_term(self, i_a):
        """-dlnK/dlnI at I: how much K rises, relatively, per relative fall of the current."""
        return -float(self._ln_k(math.log(self._i(i_a)), 1))

    def f_ck_mhz(self, i_a, vdd=None):
        """CK frequency (MHz) at current I (A) into VBN and supply VDD (default VDD0)."""
        i = self._i(i_a)
        vdd = self.vdd0 if vdd is None else _number(vdd, "vdd", positive=True)
        return self.k_mhz_per_ua(i) * i * 1e6 * (1.0 + self.supply_per_v * (vdd - self.vdd0))

    def i_for(self, f_ck_mhz):
        """The current (A) that gives this CK frequency at VDD0."""
        f = _number(f_ck_mhz, "f_ck", positive=True)
        if not (self.f_ck[0] <= f <= self.f_ck[-1]):
            raise ModelError(f"CK {f:g} MHz lies outside the ring runs' {self.f_ck[0]:g} to "
                             f"{self.f_ck[-1]:g} MHz")
        lo, hi = self.span()
        return math.exp(brentq(lambda x: self.f_ck_mhz(math.exp(x)) - f, math.log(lo), math.log(hi), xtol=1e-12))


def supply_term(supply_runs, ring0):
    """s (1/V) from two runs (VDD, I, f_ck) at one current, relative to ring0's f_ck at that current."""
    runs = list(supply_runs)
    if len(runs) != 2:
        raise ModelError(f"the supply term needs two runs at one current, got {len(runs)}")
    (va, ia, fa), (vb, ib, fb) = runs
    va, vb = _number(va, "vdd"), _number(vb, "vdd")
    fa, fb = _number(fa, "f_ck", positive=True), _number(fb, "f_ck", positive=True)
    if not vb != va:
        raise ModelError("the supply runs are at the same supply")
    if abs(_number(ia, "current", True) - _number(ib, "current", True)) > 1e-6 * ia:
        raise ModelError("the supply runs are not at one current")
    return (fb - fa) / ((vb - va) * ring0.f_ck_mhz(ia))


@dataclass
class Noise:
    """The phase-noise estimate's figures for the model (filled from the pnoise bench; None until then).

    L(foff) of CLKOUT = the ring's own devices, white through the ISF's rms and flicker through its dc
    part (Hajimiri's ISF), plus the noise on IRING, which moves every stage at once and is frequency
    noise, S_f = (df/dI)^2 S_I, so L = S_f / (2 foff^2); all referred to CLKOUT = CK / 2 (-6 dB).
    """
    gamma_rms: float | None = None          # ISF rms of a ring node (dimensionless)
    gamma_dc: float | None = None           # ISF dc part
    q_max_c: float | None = None            # the node's charge swing, C times V swing (C)
    n_nodes: int = 3                        # ring nodes, each with its own devices' noise
    s_dev_white_a2hz: float | None = None   # one node's device current noise, white part (A^2/Hz)
    s_dev_flicker_a2: float | None = None   # its flicker part at 1 Hz: S = s_dev_flicker_a2 / f (A^2/Hz)
    s_iring_a2hz: float | None = None       # IRING's current noise density at s_iring_ref_hz (A^2/Hz)
    s_iring_ref_hz: float | None = None     # the offset it was read at (Hz)
    s_iring_exp: float = 0.0                # S_I(f) = s_iring_a2hz (f / s_iring_ref_hz)^s_iring_exp

    def missing(self):
        return [f.name for f in fields(self) if getattr(self, f.name) is None]

    def l_dbchz(self, foff_hz, f_ck_hz, dfdi_hz_per_a):
        """L(foff) of CLKOUT in dBc/Hz at an operating point: the ring at f_ck_hz (CK), where CLKOUT
        moves by dfdi_hz_per_a (Hz/A) per ampere of IRING. Raises ModelError while a field is None."""
        missing = self.missing()
        if missing:
            raise ModelError("noise parameters not set (the pnoise bench fills them): " + ", ".join(missing))
        fm = _number(foff_hz, "foff", positive=True)
        _number(f_ck_hz, "f_ck", positive=True)
        dfdi = _number(dfdi_hz_per_a, "df/dI")
        q = _number(self.q_max_c, "q_max", positive=True)
        s_dev = (self.n_nodes * (self.gamma_rms ** 2 * self.s_dev_white_a2hz
                                 + self.gamma_dc ** 2 * self.s_dev_flicker_a2 / fm))
        l_ring_ck = s_dev / (8 * math.pi ** 2 * q ** 2 * fm ** 2)
        l_ring = l_ring_ck / DIVIDE ** 2
        s_i = self.s_iring_a2hz * (fm / _number(self.s_iring_ref_hz, "s_iring_ref", positive=True)) ** self.s_iring_exp
        l_iring = dfdi ** 2 * s_i / (2 * fm ** 2)
        return 10 * math.log10(l_ring + l_iring)


class Model:
    """f(VCTRL, code, VDD) = f_ck(w(code) I1(VCTRL) + IFLOOR, VDD) / 2."""

    def __init__(self, vtoi, ring, noise=None, label=""):
        self.vtoi, self.ring = vtoi, ring
        self.noise = noise if noise is not None else Noise()
        self.label = label

    def iring(self, vctrl, code):
        return self.vtoi.iring(vctrl, code)

    def f_mhz(self, vctrl, code, vdd=None):
        """CLKOUT frequency (MHz)."""
        return self.ring.f_ck_mhz(self.iring(vctrl, code), vdd) / DIVIDE

    def covers(self, vctrl, code):
        lo, hi = self.ring.span()
        i = self.iring(vctrl, code)
        return lo * (1 - EDGE_REL) <= i <= hi * (1 + EDGE_REL)

    def vctrl_span(self, code):
        """(lo, hi) VCTRL over which IRING at this code lies within the ring runs' currents."""
        v = self.vtoi.vctrl
        ok = [x for x in v if self.covers(x, code)]
        if not ok:
            raise ModelError(f"no VCTRL of vtoi's sweep puts code {code:02b}'s current inside the ring runs")
        lo, hi = ok[0], ok[-1]
        i_lo, i_hi = self.ring.span()

        def edge(target, inside, outside):
            # between a covered sweep point and the uncovered one beside it, the VCTRL where IRING
            # meets the ring runs' end current (the covered point itself if it already lies there)
            a, b = self.iring(inside, code) - target, self.iring(outside, code) - target
            if a * b >= 0:
                return inside
            return brentq(lambda x: self.iring(x, code) - target, min(inside, outside),
                          max(inside, outside), xtol=1e-9)
        k = int(np.searchsorted(v, lo))
        if k > 0:
            lo = edge(i_lo, lo, v[k - 1])
        k = int(np.searchsorted(v, hi))
        if k + 1 < v.size:
            hi = edge(i_hi, hi, v[k + 1])
        return float(lo), float(hi)

    def vctrl_for(self, f_mhz, code):
        """VCTRL (V) at which the model gives f_mhz at this code."""
        f = _number(f_mhz, "f", positive=True)
        lo, hi = self.vctrl_span(code)
        f_lo, f_hi = self.f_mhz(lo, code), self.f_mhz(hi, code)
        if not (f_lo <= f <= f_hi):
            raise ModelError(f"{f:g} MHz lies outside the model's {f_lo:.4g} to {f_hi:.4g} MHz at code {code:02b}")
        return float(brentq(lambda x: self.f_mhz(x, code) - f, lo, hi, xtol=1e-7))

    def dfdi_hz_per_a(self, vctrl, code, rel=1e-3):
        """dCLKOUT/dIRING (Hz/A) at an operating point, by a central difference on the ring's K(I) I."""
        i = self.iring(vctrl, code)
        lo, hi = self.ring.span()
        a, b = max(i * (1 - rel), lo), min(i * (1 + rel), hi)
        return (self.ring.f_ck_mhz(b) - self.ring.f_ck_mhz(a)) * 1e6 / DIVIDE / (b - a)

    def phase_noise_dbchz(self, foff_hz, vctrl, code):
        """L(foff) of CLKOUT at this operating point from the Noise fields."""
        f_ck = self.ring.f_ck_mhz(self.iring(vctrl, code)) * 1e6
        return self.noise.l_dbchz(foff_hz, f_ck, self.dfdi_hz_per_a(vctrl, code))

    def trim_pair(self, code, v_hi=1.1, v_lo=0.5):
        """(f(1.1 V), f(0.5 V)) at a code as the trim takes them. Below the ring runs' least current
        the model gives no frequency, only a bound: f rises with IRING, so f(0.5 V) is then under the
        least run's CLKOUT frequency, and that bound is returned (with bound=True)."""
        f_hi = self.f_mhz(v_hi, code)
        i_lo = self.iring(v_lo, code)
        if i_lo < self.ring.span()[0]:
            return f_hi, self.ring.f_ck[0] / DIVIDE, True
        return f_hi, self.f_mhz(v_lo, code), False

    def trim(self):
        """The trim rule (loutick/trim.py) applied to the model: (code, {code: (f_hi, f_lo)}, bounds)."""
        bounds = {}

        def simulate_lo(code):
            _, f_lo, bound = self.trim_pair(code)
            bounds[code] = bound
            if bound and f_lo > trim.GUARD_LO_MHZ:
                raise ModelError(f"code {code:02b}: f(0.5 V) is only known to be under {f_lo:.3f} MHz, "
                                 "above the trim's 0.9 MHz: the ring runs do not go low enough")
            return f_lo
        code, results = trim.trim(lambda c: self.trim_pair(c)[0], simulate_lo)
        return code, results, bounds

    def figures(self, f_ref_mhz=2.0):
        """The fitted figures, as {name: value}: vtoi's line and floor, the code weights, and the ring's
        K, small-current and supply terms at the current that gives f_ref_mhz at CLKOUT."""
        i_ref = self.ring.i_for(f_ref_mhz * DIVIDE)
        out = {"vtoi_v0_v": self.vtoi.v0,
               "vtoi_slope_ua_per_v": self.vtoi.slope * 1e6,
               "vtoi_r_kohm": self.vtoi.r_ohm / 1e3,
               "ifloor_na": self.vtoi.ifloor * 1e9}
        for code in CODES[1:]:
            if code in self.vtoi.weights:
                out[f"w_{code:02b}"] = self.vtoi.weights[code]
        out.update({"ring_i_2mhz_na": i_ref * 1e9,
                    "ring_mhz_per_ua": self.ring.k_mhz_per_ua(i_ref),
                    "ring_small_term": self.ring.small_term(i_ref),
                    "ring_supply_pct_per_v": self.ring.supply_per_v * 100.0})
        return out


def err_pct(f_model, f_transistors):
    """Largest |f_model - f_transistors| / f_transistors x 100 over paired points. A point where the
    transistors give no frequency (a stopped clock) has no agreement to measure: ModelError."""
    m = _array(f_model, "model frequencies")
    t = _array(f_transistors, "transistor frequencies")
    if m.size != t.size:
        raise ModelError(f"{m.size} model points but {t.size} transistor points")
    if np.any(t <= 0):
        raise ModelError("the whole clock gives no frequency at a compared point")
    return float(np.max(np.abs(m - t) / t) * 100.0)
