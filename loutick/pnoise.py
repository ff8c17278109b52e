"""The pnoise bench: an estimate of CLKOUT's phase noise at 100 kHz from 2 MHz (row phase_noise, stretch).

    python3 -m loutick.pnoise                       # under signoff: SIGNOFF_* set
    python3 -m loutick.pnoise --corner tt           # while designing: a local run folder

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate
from .noise densities and a simulated impulse sensitivity function (ISF), in four parts:

1. Operating point: the trimmed code (loutick/trim.py) and the VCTRL that gives 2 MHz (Bench.vctrl_for).
2. Shared bias noise, a .noise of the whole clock at that VCTRL and code with EN low (the parked ring's
   bias equals the running ring's: checked against the running ring's average VBN). Noise on VBN (IRING
   with vtoi's and bias's devices, the ring's NMOS diode) and VBP's own noise (the ring's NMOS copy and
   PMOS diode) move every stage at once: frequency noise S_f = (df/dV)^2 S_V, with df/dV from two
   transients that push a small DC current into VBN or VBP, and L(fm) = S_f(fm)/(2 fm^2) (narrow-band
   FM). IRING's part is also given as S_I = S_VBN/(dVBN/dI)^2 and df/dI, so S_f = (df/dI)^2 S_I.
3. The ring's own devices: the ISF of RING, from the step in edge times that a small charge injected at
   N_PHASES phases of a ring period leaves (one transient with the charges at successive periods, against
   a reference transient with none). A starving tail's and head's current noise come from .noise of
   copies of those devices at the running ring's VBN and VBP. White noise goes through the ISF's rms,
   flicker at fm through its dc part (upconversion) and flicker near the harmonics through the rest.
4. CLKOUT is the ring divided by DIVIDE: its frequency noise is the ring's over DIVIDE^2.

What the estimate leaves out is printed with it (NOTES). Nothing is cached; every figure comes from this
run's simulations, and any failed simulation or unreadable output makes the bench exit non-zero.
"""
import argparse
import dataclasses
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from loutick import benches, blockruns, measure, spice

F_CLK_MHZ = 2.0          # CLKOUT frequency of the row
FM = 100e3               # Hz, the row's offset
DIVIDE = 2               # CLKOUT = ring / 2 (div2)
N_STAGES = 3             # ring stages, each node taken with RING's ISF

# -- the ISF runs ---------------------------------------------------------------------------------
# Charges go into RING at N_PHASES phases, (k + 0.5)/N_PHASES of a ring period from a falling edge of
# RING at mid-swing, every SPACING ring periods, placed on the reference run's own periods (the period
# drifts by several % while VBN settles after EN). The step in edge times is read from the edges between
# SETTLE ring periods after a charge and the next charge: the first edge after a charge still carries a
# few % of disturbance, gone one period later. At tt, 24 phases moved the total by 0.8 dB (most of it the
# head's share, see NOTES) and 3 periods between charges by 0.1 dB (doc/design-notes.md, phase noise).
N_PHASES = 12
SPACING = 2
SETTLE = 1.0
T_INJ0 = 2.0e-6          # first charge, 1.5 us after EN rises: the ring is at full swing by then
# The charge: INJ_FRACTION of RING's qmax, taken as C_RING_NOM times the reference run's swing (0.25 fC
# at tt, where RING's capacitance read 31 fF and its swing 1.0 V; the bench prints the capacitance that
# the charges themselves measure). Small enough to be linear: at tt half the charge gave the same total
# within 0.1 dB and twice within 0.4 dB (the samples on the ISF's steep edges are the least linear); large
# enough that the steps (up to 1.5 ns at tt) stand far over the runs' numerical floor: the edges of the
# two runs agree to 0.001 ps before the first charge and differ by under 25 ps inside a window (the
# disturbance's tail). A fixed 0.25 fC was 1.9% of qmax at ff_hot, where RING swings only 0.47 V.
INJ_FRACTION = 0.008
C_RING_NOM = 31e-15      # F
INJ_EDGE = 0.2e-9        # s, rise and fall of the current pulse
INJ_TOP = 0.6e-9         # s, its flat top: area = I (INJ_TOP + INJ_EDGE)
# DC currents pushed into VBN and VBP for df/dI_VBN and df/dI_VBP, as fractions of the IRING of the
# parked operating point (VBP's diode carries IRING/4, so its push is relatively larger).
PUSH_VBN = 0.05
PUSH_VBP = 0.025
# The pushes' frequencies (and the reference's, for them) are read over [benches.T0, T_PUSH]: the push
# is there from the operating point at t = 0, so VBN's and VBP's shifts are settled before EN rises,
# and 5 periods at 2 MHz read a deterministic run's frequency well enough.
T_PUSH = 5.0e-6
# .noise sweep (default sparse solver: KLU breaks .noise)
NOISE_SWEEP = "dec 10 1k 100meg 1"   # the trailing 1: per-device densities at every point
# The parked ring's VBN may differ from the running ring's mean by the tails' kicks (design notes,
# restart: about 4 mV at tt): beyond this the parked operating point does not stand for the running one.
VBN_TOL = 0.015          # V
# Replica drains of the starving devices: this far from their rail, in saturation (Vdsat about 0.1 V)
REPLICA_VDS = 0.5

NOTES = [
    "pnoise: an estimate, not a periodic noise analysis (ngspice has none; its devices are silent in transient)",
    "pnoise: device densities are .noise at fixed operating points: the shared bias at the parked clock (EN low),"
    " the starving devices as copies at the running ring's mean VBN and VBP; cyclostationary effects are taken"
    " only so far: a tail's noise counts at every phase (an upper bound where the ring's nodes swing low"
    " enough to open its NMOS switch, in the ISF's small part), a head's where stage 3's input n2 is under"
    " RING's mid-swing (its PMOS switch on), sampled at the ISF's phases",
    "pnoise: each ring node is taken with RING's ISF (the NAND stage as an inverter); the switches' own noise"
    " (cascoded by the starving devices) is left out",
    "pnoise: left out: the Schmitt's and div2's noise (a jitter added at each edge, white in phase, not"
    " accumulated), supply and substrate noise, the IREF source's own noise (an ideal 1 uA here), and the"
    " loop filter's (the bench's VCTRL source resistance and IREF's 50 MOhm are printed, not summed)",
    "pnoise: flicker near the ISF's harmonics is taken at its density at the ring frequency (an upper bound);"
    " the ISF is sampled at 12 phases of a near-rectangular shape (24 phases moved the ring devices' share"
    " by 1.2 dB at tt, most of it in which phases count a head's noise)",
    "pnoise: L(fm) = S_f(fm)/(2 fm^2), narrow-band FM and the ISF's phase diffusion, valid where L << 0 dBc/Hz",
]


class PnoiseError(RuntimeError):
    """A figure of the estimate that cannot be formed from its inputs."""


# -- conversions (tests/test_pnoise.py) ------------------------------------------------------------

def _finite(x, name):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise PnoiseError(f"{name}: not numbers ({x!r})") from None
    if a.size == 0:
        raise PnoiseError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        raise PnoiseError(f"{name}: NaN or infinite value")
    return a


def l_dbc(s_f, fm):
    """L(fm) in dBc/Hz from a one-sided frequency-noise density S_f (Hz^2/Hz) at offset fm (Hz):
    L = S_f / (2 fm^2) (narrow-band FM: S_phi = S_f / fm^2, L = S_phi / 2)."""
    s_f = _finite(s_f, "S_f")
    fm = _finite(fm, "fm")
    if np.any(s_f <= 0):
        raise PnoiseError(f"S_f must be positive, got {s_f!r}")
    if np.any(fm <= 0):
        raise PnoiseError(f"fm must be positive, got {fm!r}")
    out = 10.0 * np.log10(s_f / (2.0 * fm ** 2))
    return float(out) if out.ndim == 0 else out


def db_sum(*l_dbcs):
    """Power sum of parts given in dB."""
    a = _finite(l_dbcs, "parts")
    return float(10.0 * np.log10(np.sum(10.0 ** (a / 10.0))))


def charge_to_phase(dt, period):
    """Phase step (rad of that period) from the step dt (s) of the edge times that follow a charge:
    an edge that comes later (dt > 0) is a phase lag, so the phase step is -2 pi dt / period."""
    dt = _finite(dt, "dt")
    period = _finite(period, "period")
    if np.any(period <= 0):
        raise PnoiseError(f"period must be positive, got {period!r}")
    out = -2.0 * math.pi * dt / period
    return float(out) if out.ndim == 0 else out


def phase_weights(phases, max_gap=None):
    """Each sample's share of the period: half the gaps to its two neighbours on the circle (phases in
    cycles, any order, wrapped into [0, 1)). Fails on fewer than 4 samples, a repeated phase, or a gap
    between neighbouring phases wider than `max_gap` cycles (default 2 / number of samples)."""
    ph = _finite(phases, "phases")
    if ph.ndim != 1 or ph.size < 4:
        raise PnoiseError(f"{ph.size} ISF samples: at least 4 a period are needed")
    ph = np.mod(ph, 1.0)
    order = np.argsort(ph)
    s = ph[order]
    gaps = np.diff(np.append(s, s[0] + 1.0))
    if np.any(gaps <= 1e-9):
        raise PnoiseError("two ISF samples at the same phase")
    limit = 2.0 / ph.size if max_gap is None else max_gap
    if gaps.max() > limit:
        raise PnoiseError(f"the ISF's phases leave a gap of {gaps.max():.3f} of a period (at most {limit:.3f})")
    w = np.empty_like(s)
    w[order] = 0.5 * (gaps + np.roll(gaps, 1))
    return w


def isf_stats(phases, gamma, max_gap=None):
    """(rms, dc) over a period of an ISF sampled at `phases` (cycles), each sample weighted by its share
    of the period (phase_weights)."""
    g = _finite(gamma, "gamma")
    w = phase_weights(phases, max_gap)
    if g.shape != w.shape:
        raise PnoiseError(f"{g.size} ISF values for {w.size} phases")
    return math.sqrt(float(np.sum(w * g ** 2))), float(np.sum(w * g))


def phase_of(t, falls):
    """Phase (cycles, 0 at a falling edge) of instants t between the falling edges `falls`."""
    t = _finite(t, "t")
    falls = _finite(falls, "falls")
    if falls.size < 2 or np.any(np.diff(falls) <= 0):
        raise PnoiseError("at least two increasing falling edges are needed to give a phase")
    k = np.searchsorted(falls, t, side="right") - 1
    if np.any(k < 0) or np.any(k >= falls.size - 1):
        raise PnoiseError("an instant lies outside the falling edges that would give its phase")
    return (t - falls[k]) / (falls[k + 1] - falls[k])


def edge_shift_steps(ref_edges, pert_edges, t_inj, period, t_end, settle=SETTLE):
    """Step of the edge times at each charge: for every charge k (instants t_inj, increasing), the mean
    of (perturbed - reference) edge time over the reference edges in [t_inj[k] + settle*period,
    t_inj[k+1]) less the same mean before it (the edges in [t_inj[0] - 1.5 period, t_inj[0]) for the
    first). `ref_edges` and `pert_edges` are arrays of one kind of edge, or a list of such arrays
    (rises and falls). Returns (steps in s, largest spread of the differences inside one window in s, their
    mean before the first charge in s: the runs' numerical floor). Fails when an edge has no partner
    within period/8 or a window holds no edge."""
    period = float(_finite(period, "period"))
    t_inj = _finite(t_inj, "t_inj")
    if t_inj.ndim != 1 or np.any(np.diff(t_inj) <= 0):
        raise PnoiseError("charge instants must increase")
    if not isinstance(ref_edges, (list, tuple)):
        ref_edges, pert_edges = [ref_edges], [pert_edges]
    if len(ref_edges) != len(pert_edges):
        raise PnoiseError("reference and perturbed edges come in different numbers of kinds")
    times, diffs = [], []
    for r, p in zip(ref_edges, pert_edges):
        r = _finite(r, "reference edges")
        p = _finite(p, "perturbed edges")
        k = np.clip(np.searchsorted(p, r), 1, p.size - 1) if p.size > 1 else np.zeros(r.size, int)
        near = np.where(np.abs(p[k - 1] - r) < np.abs(p[k] - r), k - 1, k) if p.size > 1 else k
        d = p[near] - r
        keep = (r >= t_inj[0] - 1.5 * period) & (r <= t_end)
        if np.any(np.abs(d[keep]) > period / 8):
            j = int(np.argmax(np.abs(d) * keep))
            raise PnoiseError(f"edge at {r[j]:.6g} s moved {d[j]:.3g} s, over a period/8: the charge is too "
                              "large or an edge was lost")
        times.append(r[keep])
        diffs.append(d[keep])
    times = np.concatenate(times)
    diffs = np.concatenate(diffs)
    bounds = [(t_inj[0] - 1.5 * period, t_inj[0])]
    ends = list(t_inj[1:]) + [t_end]
    bounds += [(t0 + settle * period, t1) for t0, t1 in zip(t_inj, ends)]
    means, spread = [], 0.0
    for lo, hi in bounds:
        sel = (times >= lo) & (times < hi)
        if not np.any(sel):
            raise PnoiseError(f"no edge between {lo:.6g} and {hi:.6g} s to read a phase step from")
        means.append(float(np.mean(diffs[sel])))
        spread = max(spread, float(np.ptp(diffs[sel])))
    return np.diff(np.array(means)), spread, means[0]


def node_capacitance(t_ref, v_ref, t_inj_run, v_inj_run, t_inj, q):
    """Capacitance (F) of the charged node: q over the median jump of (charged - reference) voltage from
    each pulse's start to its end. Fails when the median jump is not positive (wrong sign or node)."""
    t_inj = _finite(t_inj, "t_inj")
    t0, t1 = t_inj, t_inj + 2 * INJ_EDGE + INJ_TOP

    def diff(tt):
        return np.interp(tt, t_inj_run, v_inj_run) - np.interp(tt, t_ref, v_ref)

    jump = float(np.median(diff(t1) - diff(t0)))
    if not jump > 0:
        raise PnoiseError(f"the charges moved the node by a median {jump * 1e3:.3g} mV: their sign or node is wrong")
    return q / jump


def interp_loglog(f, s, f0):
    """A positive density s(f) at f0, interpolated on log-log axes (f0 inside the sweep)."""
    f = _finite(f, "f")
    s = _finite(s, "s")
    if f.shape != s.shape or f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0):
        raise PnoiseError("a density needs an increasing frequency axis of the same length")
    if np.any(s <= 0) or np.any(f <= 0):
        raise PnoiseError("a density to interpolate on log axes must be positive")
    if not f[0] <= f0 <= f[-1]:
        raise PnoiseError(f"{f0:.4g} Hz lies outside the sweep {f[0]:.4g} to {f[-1]:.4g} Hz")
    return float(10 ** np.interp(math.log10(f0), np.log10(f), np.log10(s)))


def ring_device_sf(h, alpha, weights, s_white, s_flicker_fm, s_flicker_fr, stages=N_STAGES):
    """Frequency noise (Hz^2/Hz, of the ring) from one starving device per node, through the ISF.

    h: the ISF in rad per coulomb (of the ring's period) at phases whose shares of the period are
    `weights` (phase_weights; they sum to 1); alpha: 1 where the
    device's switch conducts (its noise reaches the node), else 0; s_white: its white current density
    (A^2/Hz); s_flicker_fm, s_flicker_fr: its flicker density at fm and at the ring frequency. Returns
    (white part, flicker part): stages * <(h a)^2> s_white / 4pi^2, and stages * (<h a>^2 s_fl(fm) +
    (<(h a)^2> - <h a>^2) s_fl(f_ring)) / 4pi^2."""
    h = _finite(h, "h")
    alpha = _finite(alpha, "alpha")
    w = _finite(weights, "weights")
    if not (h.shape == alpha.shape == w.shape):
        raise PnoiseError("h, alpha and weights differ in length")
    if np.any(w < 0) or abs(float(np.sum(w)) - 1.0) > 1e-6:
        raise PnoiseError("the phase weights must be positive and sum to 1")
    for name, x in (("s_white", s_white), ("s_flicker_fm", s_flicker_fm), ("s_flicker_fr", s_flicker_fr)):
        if float(_finite(x, name)) < 0:
            raise PnoiseError(f"{name} is negative")
    ha = h * alpha
    m2 = float(np.sum(w * ha ** 2))
    m1 = float(np.sum(w * ha))
    k = stages / (4 * math.pi ** 2)
    return k * m2 * s_white, k * (m1 ** 2 * s_flicker_fm + (m2 - m1 ** 2) * s_flicker_fr)


# -- ngspice noise tables --------------------------------------------------------------------------

_GEN = re.compile(r"^(?P<dev>.+?)(?:\.(?:1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|"
                  r"_(?:thermal|1overf))$")


def read_noise_table(path):
    """(frequency, {vector: density}) of a `wrdata ... all` of a noise1 plot; fails as spice.read_dat."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimError(f"{path.name}: no noise table (the noise analysis did not run)")
    first = path.read_text(errors="replace").split("\n", 1)[0].split()
    if len(first) < 3 or first[0] != "frequency":
        raise spice.SimError(f"{path.name}: not a noise table (header {' '.join(first[:3])!r})")
    f, v = spice.read_dat(path, first[1:])
    if "onoise_spectrum" not in v:
        raise spice.SimError(f"{path.name}: no onoise_spectrum column")
    return f, v


def device_densities(table):
    """{device: V^2/Hz array} from the per-device noise vectors (their generators left out)."""
    names = [n for n in table if n.startswith("onoise") and n != "onoise_spectrum"]
    devices = set()
    for n in names:
        m = _GEN.match(n)
        if not (m and m.group("dev") in table):
            devices.add(n)
    return {d: table[d] ** 2 for d in devices}


def block_of(device):
    """(block, instance) of a device noise vector: ('xvtoi', 'xm1') for
    onoise.m.xdut.xvtoi.xm1.msky130_fd_pr__nfet_01v8; ('bench', name) outside the top cell."""
    if ".xdut." not in device:
        return "bench", device.split(".", 1)[-1]
    path = device.split(".xdut.", 1)[1].split(".")
    if len(path) < 2:
        raise PnoiseError(f"device vector {device!r} names no instance")
    return path[0], path[1]


# vtoi's and bias's devices by instance name (ip/vtoi.spice, ip/bias.spice)
def iring_part(block, inst):
    if block == "xvtoi":
        if inst == "xm1":
            return "vtoi_follower"
        if re.fullmatch(r"xr\d+", inst):
            return "vtoi_resistors"
        if re.fullmatch(r"xm(d|dc|o|c|s)\d*", inst):   # the diode XMD and its cascodes XMDC have no digit
            return "vtoi_mirrors"
        if inst.startswith(("xml", "xrl")):           # the limit's replica branch and injection mirror
            return "vtoi_limit"
        return "vtoi_other"
    if block == "xbias":
        if inst.startswith("xmn0"):
            return "bias_iref_diode"
        return "bias_other"
    return None


def check_resistor_noise(dev, total, f):
    """vtoi's poly resistors (res_high_po, XR1..) must make noise at VBN: each at every frequency, and
    their sum a share of the total that a resistor string of this size cannot fall under. Prints the share
    at FM; fails when a resistor is silent (a model with its noise switched off reads zero)."""
    res = {d: s for d, s in dev.items() if block_of(d)[0] == "xvtoi" and re.fullmatch(r"xr\d+", block_of(d)[1])}
    if not res:
        raise PnoiseError("no poly resistor (vtoi's XR) appears in the .noise run")
    silent = sorted(d for d, s in res.items() if not np.all(s > 0))
    if silent:
        raise PnoiseError(f"poly resistors make no noise in the .noise run: {', '.join(silent)}")
    share = interp_loglog(f, sum(res.values()), FM) / interp_loglog(f, total, FM)
    print(f"pnoise: vtoi's poly resistors ({len({block_of(d)[1] for d in res})} res_high_po) make "
          f"{100 * share:.1f}% of VBN's noise at {FM / 1e3:g} kHz")
    if share < 1e-3:
        raise PnoiseError(f"the poly resistors make only {share:.2e} of VBN's noise: their noise is not modelled")
    return share


# -- the bench's netlists ---------------------------------------------------------------------------

def bench_top(text):
    """The top cell with IRING probed (benches.probe_top: VPRB between vbn and the ring's VBN port) and
    vbn, vbp and ring brought out as ports, for the charge and the DC pushes."""
    text = benches.probe_top(text)
    lines = text.splitlines()
    hits = [k for k, ln in enumerate(lines) if ln.lower().startswith(".subckt loutick ")]
    if len(hits) != 1:
        raise PnoiseError(f"the top cell has {len(hits)} '.subckt loutick' lines, expected one")
    body = " ".join(ln.lower() for ln in lines if ln.split() and ln.split()[0].upper().startswith("X"))
    for net in ("vbn", "vbp", "ring"):
        if not re.search(rf"\b{net}\b", body):
            raise PnoiseError(f"the top cell has no net {net}")
    lines[hits[0]] += " vbn vbp ring"
    return "\n".join(lines) + "\n"


def _with_ports(body):
    old = "clkout loutick"
    if body.count(old) != 1:
        raise PnoiseError("the bench fixture's XDUT line is not as expected")
    return body.replace(old, "clkout vbn vbp ring loutick")


def dc_fixture(vdd, vctrl, code):
    """The bench fixture with EN low and RANGE at the code's DC levels, checked to hold no PWL (an
    operating point would read one at t = 0): blockruns.dc_fixture, the vtoi sweep's fixture."""
    body = blockruns.dc_fixture(vdd, vctrl, code)
    # VCTRL's source carries the .noise input's AC unit (the input-referred figure is not used)
    body, n = re.subn(r"^(VCTL vctl_s 0 \S+)$", r"\1 ac 1", body, flags=re.M)
    if n != 1:
        raise PnoiseError("the fixture's VCTL line is not as expected")
    return _with_ports(body)


def schedule(falls, t_first, n, spacing):
    """Start times of n current pulses whose centres fall at phases (k + 0.5)/n, k = 0 .. n-1, of the
    ring periods between the falling edges `falls`, every `spacing` periods from the first falling edge
    at or after t_first."""
    falls = _finite(falls, "falls")
    if falls.ndim != 1 or np.any(np.diff(falls) <= 0):
        raise PnoiseError("falling edges must increase")
    j0 = int(np.searchsorted(falls, t_first))
    j = j0 + spacing * np.arange(n)
    if j0 >= falls.size or j[-1] + 1 >= falls.size:
        raise PnoiseError(f"the reference run has {falls.size - j0} falling edges after {t_first:.4g} s; "
                          f"{spacing * (n - 1) + 2} are needed to place {n} charges")
    phase = (np.arange(n) + 0.5) / n
    centre = falls[j] + phase * (falls[j + 1] - falls[j])
    return centre - (INJ_EDGE + 0.5 * INJ_TOP)


def pulse_train(t_inj, q):
    """PWL text of current pulses of charge q (C) starting at each of t_inj (s)."""
    amp = q / (INJ_TOP + INJ_EDGE)
    pts = ["0 0"]
    for t in t_inj:
        pts += [f"{t:.12g} 0", f"{t + INJ_EDGE:.12g} {amp:.6g}", f"{t + INJ_EDGE + INJ_TOP:.12g} {amp:.6g}",
                f"{t + 2 * INJ_EDGE + INJ_TOP:.12g} 0"]
    return "pwl(" + " ".join(pts) + ")"


def tran_body(vdd, vctrl, code, inj="0", ipn=0.0, ipp=0.0):
    """The bench fixture (EN rising at T_EN) with the top cell's vbn, vbp and ring brought out: DC
    currents ipn and ipp pushed into VBN and VBP, and the charge source `inj` into RING."""
    body = _with_ports(benches.fixture(vdd, vctrl, code, benches.en_step(benches.T_EN, vdd)))
    return body + f"IPN 0 vbn {ipn:.6g}\nIPP 0 vbp {ipp:.6g}\nIINJ 0 ring {inj}\n"


# -- runs -------------------------------------------------------------------------------------------

WR = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]


def check_sparse(log):
    """The noise runs must use ngspice's default sparse solver (KLU breaks .noise)."""
    text = Path(log).read_text(errors="replace")
    solvers = re.findall(r"Using (\S+).*Direct Linear Solver", text)
    if not solvers or any(s.upper() != "SPARSE" for s in solvers) or "KLU" in text.upper():
        raise spice.SimError(f"{Path(log).name}: the noise run did not use the default sparse solver "
                             f"({sorted(set(solvers)) or 'none named'})")


def run_shared(env, vctrl, code, ipn, ipp):
    """The parked clock: DC pushes into VBN and VBP, .noise at VBN and at VBP."""
    body = dc_fixture(env.vdd, vctrl, code) + "IPN 0 vbn 0\nIPP 0 vbp 0\n"
    vecs = "v(vbn) v(vbp) i(v.xdut.vprb)"
    control = ["save all", *WR,
               f"dc IPN 0 {ipn:.6g} {ipn:.6g}", f"wrdata pnoise_dcn.dat {vecs}",
               f"dc IPP 0 {ipp:.6g} {ipp:.6g}", f"wrdata pnoise_dcp.dat {vecs}",
               f"noise v(vbn) VCTL {NOISE_SWEEP}", "setplot previous", "wrdata pnoise_nvbn.dat all",
               f"noise v(vbp) VCTL {NOISE_SWEEP}", "setplot previous", "wrdata pnoise_nvbp.dat all"]
    for old in ("pnoise_dcn.dat", "pnoise_dcp.dat", "pnoise_nvbn.dat", "pnoise_nvbp.dat"):
        (Path(env.dir) / old).unlink(missing_ok=True)
    res = spice.run(env, "pnoise_shared", body, control, ["onoise_spectrum"])
    check_sparse(res.log)
    d = Path(env.dir)
    names = ["v(vbn)", "v(vbp)", "i(v.xdut.vprb)"]
    dcn = spice.read_dat(d / "pnoise_dcn.dat", names)
    dcp = spice.read_dat(d / "pnoise_dcp.dat", names)
    return dcn, dcp, read_noise_table(d / "pnoise_nvbn.dat"), read_noise_table(d / "pnoise_nvbp.dat")


def run_replica(env, vbn, vbp):
    """Current noise of one stage's tail (2 NMOS units) and head (6 PMOS units), copies of the ring's
    devices (ip/ring.spice) at the running ring's mean VBN and VBP, drains REPLICA_VDS from their rail.
    A 1-ohm CCVS reads each drain current, so the noise output is the current density."""
    vdd = env.vdd
    n = "sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    p = "sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58"
    lines = [f"VRD vr 0 {vdd}", f"VGT gt 0 {vbn:.6f}", f"VDT dts 0 {REPLICA_VDS} ac 1", "VST dts dt 0",
             "HT ot 0 VST 1", f"VGH gh 0 {vbp:.6f}", f"VDH dhs 0 {vdd - REPLICA_VDS:.6f} ac 1", "VSH dhs dh 0",
             "HH oh 0 VSH 1"]
    lines += [f"XT{k} dt gt 0 0 {n}" for k in range(2)]
    lines += [f"XH{k} dh gh vr vr {p}" for k in range(6)]
    for old in ("pnoise_rdc.dat", "pnoise_ntail.dat", "pnoise_nhead.dat"):
        (Path(env.dir) / old).unlink(missing_ok=True)
    control = ["save all", *WR,
               f"dc VDT {REPLICA_VDS} {REPLICA_VDS + 0.1} 0.1", "wrdata pnoise_rdc.dat i(vst) i(vsh)",
               f"noise v(ot) VDT {NOISE_SWEEP}", "setplot previous", "wrdata pnoise_ntail.dat all",
               f"noise v(oh) VDH {NOISE_SWEEP}", "setplot previous", "wrdata pnoise_nhead.dat all"]
    res = spice.run(env, "pnoise_replica", "\n".join(lines), control, ["onoise_spectrum"])
    check_sparse(res.log)
    d = Path(env.dir)
    _, dc = spice.read_dat(d / "pnoise_rdc.dat", ["i(vst)", "i(vsh)"])
    return (abs(dc["i(vst)"][0]), abs(dc["i(vsh)"][0]),
            read_noise_table(d / "pnoise_ntail.dat"), read_noise_table(d / "pnoise_nhead.dat"))


def split_generators(table):
    """(total, flicker) current densities (A^2/Hz) of a replica's noise table."""
    tot = table["onoise_spectrum"] ** 2
    fl = sum((v ** 2 for k, v in table.items() if k.endswith(".1overf") or k.endswith("_1overf")),
             np.zeros_like(tot))
    if not np.any(fl > 0):
        raise PnoiseError("the replica's devices show no flicker noise: the model's noise is not there")
    return tot, fl


# -- the bench --------------------------------------------------------------------------------------

def figure(name, value, fmt="{:.4g}"):
    spice.figure(name, value, fmt)


def mean_over_periods(t, v, falls):
    """Mean of v over the whole periods between the first and last falling edge."""
    t0, t1 = falls[0], falls[-1]
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 3:
        raise PnoiseError("too few samples to average over whole periods")
    return float(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


def _cpu_s():
    """CPU seconds of the finished child processes (the ngspice runs) so far."""
    u = resource.getrusage(resource.RUSAGE_CHILDREN)
    return u.ru_utime + u.ru_stime


def bench_pnoise(b):
    env = b.env
    vdd = env.vdd
    print(*NOTES, sep="\n")
    cpu = [_cpu_s()]
    code, results = b.trim()
    cpu.append(_cpu_s())
    n_trim = b.count
    vctrl, f_op = b.vctrl_for(F_CLK_MHZ, code, results)
    cpu.append(_cpu_s())
    n_vctrl = b.count - n_trim
    print(f"pnoise at {env.corner}: code {code:02b}, VCTRL {vctrl:.4f} V, CLKOUT {f_op:.4f} MHz (Bench.vctrl_for)")
    top = Path(env.dir) / "pnoise_top.spice"
    top.write_text(bench_top(Path(env.top).read_text()))
    penv = dataclasses.replace(env, top=top)

    # the parked clock first (seconds): its IRING sizes the DC pushes of the transients
    probe = spice.run(penv, "pnoise_op", dc_fixture(vdd, vctrl, code) + "IPN 0 vbn 0\nIPP 0 vbp 0\n",
                      ["dc VCTL " + f"{vctrl:.6f} {vctrl + 0.001:.6f} 0.001"], ["i(v.xdut.vprb)", "v(vbn)"])
    iring = float(probe.v["i(v.xdut.vprb)"][0])
    if not iring > 0:
        raise PnoiseError(f"IRING at the parked operating point is {iring!r} A")
    ipn, ipp = PUSH_VBN * iring, PUSH_VBP * iring
    (_, dcn), (_, dcp), (fn, nvbn), (fp, nvbp) = run_shared(penv, vctrl, code, ipn, ipp)

    # transients: a reference run and the DC pushes first; then the charged run, its charges placed at
    # phases of the reference's ring periods (the period drifts by several % while VBN settles)
    t_ring = 1e-6 / (DIVIDE * f_op)
    tstop = max(benches.T1, T_PUSH, T_INJ0 + (N_PHASES * SPACING + 2.5) * 1.05 * t_ring)
    vec_isf = ["v(clkout)", "v(ring)", "v(vbn)", "v(vbp)", "v(xdut.xring.n2)"]
    runs = {
        "ref": lambda: (tran_body(vdd, vctrl, code), tstop, vec_isf),
        "pvbn": lambda: (tran_body(vdd, vctrl, code, ipn=ipn), T_PUSH, ["v(clkout)"]),
        "inj": lambda: (tran_body(vdd, vctrl, code, pulse_train(t_inj, q_inj)), tstop, vec_isf),
        "pvbp": lambda: (tran_body(vdd, vctrl, code, ipp=ipp), T_PUSH, ["v(clkout)"]),
    }

    def tran(key):
        body, stop, vecs = runs[key]()
        return spice.run(penv, f"pnoise_{key}", body, [f"tran 2n {stop:.6g} 0 {benches.TMAX}"], vecs)

    r = dict(zip(("ref", "pvbn"), b.parallel(tran, ("ref", "pvbn"))))
    ref = r["ref"]
    t = ref.t
    ring = ref.v["v(ring)"]
    win = (t >= T_INJ0 - 2 * t_ring) & (t <= tstop)
    lo, hi = float(ring[win].min()), float(ring[win].max())
    mid = 0.5 * (lo + hi)
    falls = measure.crossings(t, ring, mid, "fall")
    t_inj = schedule(falls, T_INJ0, N_PHASES, SPACING)
    q_inj = INJ_FRACTION * C_RING_NOM * (hi - lo)
    t_end = t_inj[-1] + (SPACING + 1.0 / N_PHASES) * t_ring
    if t_end > tstop:
        raise PnoiseError(f"the charges run to {t_end:.4g} s, past the runs' end {tstop:.4g} s")
    r.update(zip(("inj", "pvbp"), b.parallel(tran, ("inj", "pvbp"))))
    inj = r["inj"]
    ntran = len(runs)

    def f_mhz(res, t1=T_PUSH):
        return measure.frequency_mhz(res.t, res.v["v(clkout)"], vdd, benches.T0, t1)

    f0, f_n, f_p = f_mhz(r["ref"]), f_mhz(r["pvbn"]), f_mhz(r["pvbp"])
    f_ref = f_mhz(r["ref"], benches.T1)                      # as vctrl_for reads it
    if not (f0 > 0 and f_n > 0 and f_p > 0 and f_ref > 0):
        raise PnoiseError(f"a transient's clock stopped: {f0}, {f_n}, {f_p}, {f_ref} MHz")
    print(f"pnoise: CLKOUT over {benches.T0 * 1e6:g} to {T_PUSH * 1e6:g} us: {f0:.5f} MHz (reference run), "
          f"{f_n:.5f} MHz with {ipn * 1e9:.3f} nA pushed into VBN, {f_p:.5f} MHz with {ipp * 1e9:.3f} nA into VBP; "
          f"reference {f_ref:.5f} MHz over {benches.T0 * 1e6:g} to {benches.T1 * 1e6:g} us")

    # running ring: mean VBN and VBP against the parked ones
    falls_w = falls[(falls >= T_INJ0 - 2 * t_ring) & (falls <= tstop)]
    vbn_run = mean_over_periods(t, ref.v["v(vbn)"], falls_w)
    vbp_run = mean_over_periods(t, ref.v["v(vbp)"], falls_w)
    vbn_park, vbp_park = float(dcn["v(vbn)"][0]), float(dcn["v(vbp)"][0])
    print(f"pnoise: VBN parked {vbn_park:.4f} V, running mean {vbn_run:.4f} V; VBP parked {vbp_park:.4f} V, "
          f"running mean {vbp_run:.4f} V; RING swings {lo:.3f} to {hi:.3f} V")
    if abs(vbn_run - vbn_park) > VBN_TOL:
        raise PnoiseError(f"the running ring's mean VBN ({vbn_run:.4f} V) is {1e3 * abs(vbn_run - vbn_park):.1f} mV "
                          f"from the parked one ({vbn_park:.4f} V): the parked noise run does not stand for it")

    # ISF: step of the edge times at each charge
    kinds = ("rise", "fall")
    ref_e = [measure.crossings(t, ring, mid, k) for k in kinds]
    inj_e = [measure.crossings(inj.t, inj.v["v(ring)"], mid, k) for k in kinds]
    steps, spread, floor = edge_shift_steps(ref_e, inj_e, t_inj, t_ring, t_end)
    t_mid = t_inj + INJ_EDGE + 0.5 * INJ_TOP
    phases = phase_of(t_mid, falls)
    dphi = charge_to_phase(steps, t_ring)                   # rad of the ring's period
    # RING's capacitance from the jump that each pulse leaves in (charged - reference) RING across the
    # pulse (the earlier charges' time shift cancels in the difference), median over the charges
    c_node = node_capacitance(t, ring, inj.t, inj.v["v(ring)"], t_inj, q_inj)
    qmax = c_node * (hi - lo)
    gamma = dphi * qmax / q_inj
    g_rms, g_dc = isf_stats(phases, gamma)
    weights = phase_weights(phases)
    h = dphi / q_inj                                         # rad (ring) per coulomb
    # Which starving device's noise reaches RING at each phase: the tail's at every phase (at tt stage 3's
    # input n2 swings down to about 0.7 V only, so its NMOS switch never turns off and the tail always sinks
    # IRING/2, the heads' 3x current overriding it; at ss_cold n2 reaches 0.34 V and the switch opens in
    # n2's low phase, where RING's ISF is small: there this is an upper bound), the head's while n2 is
    # under RING's mid-level (the trips sit near VDD - |Vtp|, mid-swing), where its PMOS switch conducts.
    n2_wave = ref.v["v(xdut.xring.n2)"]
    n2 = np.interp(t_mid, t, n2_wave)
    a_tail = np.ones_like(n2)
    a_head = (n2 < mid).astype(float)
    print(f"pnoise: stage 3's input n2 swings {n2_wave[win].min():.3f} to {n2_wave[win].max():.3f} V")
    order = np.argsort(phases)
    for k in order:
        print(f"isf phase {phases[k]:.3f}: step {steps[k] * 1e12:+.2f} ps, gamma {gamma[k]:+.4f}, "
              f"{'tail and head' if a_head[k] else 'tail'}")
    print(f"pnoise: ISF on RING from {N_PHASES} charges of {q_inj * 1e15:.3f} fC; edge differences before the "
          f"first charge {floor * 1e12:+.3f} ps, spread inside a window {spread * 1e12:.2f} ps, steps up to "
          f"{np.max(np.abs(steps)) * 1e12:.1f} ps")
    print(f"pnoise: RING {c_node * 1e15:.2f} fF (voltage step of the charges), qmax {qmax * 1e15:.2f} fC, "
          f"the charge {100 * q_inj / qmax:.2f}% of it")

    # the starving devices' noise at the running ring's bias
    i_tail, i_head, (ft, ntail), (fh, nhead) = run_replica(penv, vbn_run, vbp_run)
    print(f"pnoise: replicas at the running bias: tail (2 units) {i_tail * 1e9:.2f} nA, head (6 units) "
          f"{i_head * 1e9:.2f} nA; IRING parked {iring * 1e9:.2f} nA")
    f_ring = 1e6 * f_ref * DIVIDE
    parts_sf = {}
    ring_dev = {}
    for name, (ff, tab), alpha in (("tail", (ft, ntail), a_tail), ("head", (fh, nhead), a_head)):
        tot, fl = split_generators(tab)
        white = interp_loglog(ff, np.maximum(tot - fl, 1e-60), FM)
        fl_fm = interp_loglog(ff, np.maximum(fl, 1e-60), FM)
        fl_fr = interp_loglog(ff, np.maximum(fl, 1e-60), f_ring)
        sw, sfl = ring_device_sf(h, alpha, weights, white, fl_fm, fl_fr)
        ring_dev[name] = (white, fl_fm, fl_fr)
        parts_sf[f"ring_{name}_white"] = sw / DIVIDE ** 2
        parts_sf[f"ring_{name}_flicker"] = sfl / DIVIDE ** 2
        print(f"pnoise: {name} current noise: white {math.sqrt(white) * 1e15:.3f} fA/rtHz, flicker "
              f"{math.sqrt(fl_fm) * 1e15:.3f} fA/rtHz at {FM / 1e3:g} kHz and {math.sqrt(fl_fr) * 1e15:.3f} at "
              f"{f_ring / 1e6:.2f} MHz")

    # shared bias noise: FM through VBN and VBP
    dvbn_di = (float(dcn["v(vbn)"][1]) - vbn_park) / ipn
    dvbp_di = (float(dcp["v(vbp)"][1]) - vbp_park) / ipp
    dfdi_n = 1e6 * (f_n - f0) / ipn                          # Hz of CLKOUT per A into VBN
    dfdi_p = 1e6 * (f_p - f0) / ipp
    dfdv_n, dfdv_p = dfdi_n / dvbn_di, dfdi_p / dvbp_di
    dev_n = device_densities(nvbn)
    dev_p = device_densities(nvbp)
    tot_n = nvbn["onoise_spectrum"] ** 2
    if not np.allclose(sum(dev_n.values()), tot_n, rtol=0.02):
        raise PnoiseError("the devices' noise at VBN does not add up to the total: a device vector was missed")
    s_vbn = {}
    for dev, s in dev_n.items():
        blk, inst = block_of(dev)
        key = iring_part(blk, inst) or {"xring": "ring_vbn", "bench": "bench"}.get(blk, "other")
        s_vbn[key] = s_vbn.get(key, 0.0) + s
    check_resistor_noise(dev_n, tot_n, fn)
    # VBP's own noise: what reaches VBP beyond VBN's noise carried through the ring's NMOS copy
    vt = [d for d in dev_n if block_of(d)[0] == "xvtoi"]
    t2 = sum(dev_p[d] for d in vt) / sum(dev_n[d] for d in vt)
    own_p = sum((np.maximum(dev_p[d] - t2 * dev_n.get(d, 0.0), 0.0) for d in dev_p), np.zeros_like(fp))
    at = lambda s: interp_loglog(fn, np.maximum(s, 1e-60), FM)   # noqa: E731
    for key, s in s_vbn.items():
        parts_sf[key] = dfdv_n ** 2 * at(s)
    parts_sf["ring_vbp_own"] = dfdv_p ** 2 * interp_loglog(fp, np.maximum(own_p, 1e-60), FM)

    bench_sf = parts_sf.pop("bench", 0.0)
    iring_keys = [k for k in parts_sf if k.startswith(("vtoi_", "bias_"))]
    groups = {
        "iring": iring_keys,
        "ring_bias": ["ring_vbn", "ring_vbp_own"],
        "ring_thermal": ["ring_tail_white", "ring_head_white"],
        "ring_flicker": ["ring_tail_flicker", "ring_head_flicker"],
        "other": ["other"],
    }
    total = sum(parts_sf.values())
    print("pnoise parts at CLKOUT, L(100 kHz) in dBc/Hz:")
    for key in sorted(parts_sf, key=lambda k: -parts_sf[k]):
        if parts_sf[key] > 0:
            print(f"  {key}: {l_dbc(parts_sf[key], FM):.2f}")
    for g, keys in groups.items():
        s = sum(parts_sf.get(k, 0.0) for k in keys)
        if not s > 0:
            raise PnoiseError(f"the part {g} of the estimate is {s!r}: a density is missing")
        figure(f"part_{g}_dbchz", l_dbc(s, FM), "{:.2f}")
    if bench_sf > 0:
        print(f"pnoise: the bench's sources (VCTRL's 10 kOhm, IREF's 50 MOhm), not summed: "
              f"{l_dbc(bench_sf, FM):.2f} dBc/Hz")

    s_vbn_iring = sum(at(s_vbn[k]) for k in iring_keys)
    sf = {g: sum(parts_sf.get(k, 0.0) for k in keys) for g, keys in groups.items()}
    model = {
        "f_clk_hz": 1e6 * f_ref, "fm_hz": FM, "divide": DIVIDE, "stages": N_STAGES,
        "gamma_rms": g_rms, "gamma_dc": g_dc, "qmax_c": qmax, "c_ring_f": c_node, "swing_v": hi - lo,
        "isf_phases": N_PHASES, "inj_q_c": q_inj,
        "tail_white_a2hz": ring_dev["tail"][0], "tail_flicker_fm_a2hz": ring_dev["tail"][1],
        "head_white_a2hz": ring_dev["head"][0], "head_flicker_fm_a2hz": ring_dev["head"][1],
        "i_tail_a": i_tail, "i_head_a": i_head, "iring_a": iring,
        "s_vbn_iring_v2hz": s_vbn_iring, "dvbn_di_ohm": dvbn_di, "s_i_iring_a2hz": s_vbn_iring / dvbn_di ** 2,
        "dfdi_hz_per_a": dfdi_n, "dfdi_vbp_hz_per_a": dfdi_p, "dfdv_vbn_hz_per_v": dfdv_n,
        "vbn_run_v": vbn_run, "vbn_park_v": vbn_park,
        # each part's frequency noise at FM (CLKOUT, Hz^2/Hz): white parts go as fm^0, flicker as 1/fm
        **{f"sf_{g}_hz2hz": v for g, v in sf.items()}, "sf_total_hz2hz": total,
    }
    print("pnoise model parameters (CLKOUT; L = S_f/(2 fm^2), S_f_iring = dfdi^2 s_i_iring):")
    for k, v in model.items():
        figure(k, v, "{:.6g}")
    # the ISF's dc part also predicts df/dI: a common current step moves every node's charge rate
    m1_tail = float(np.sum(weights * h * a_tail))
    m1_head = float(np.sum(weights * h * a_head))
    # (a tail takes charge from its node, a head gives it; their shares of IRING from the replicas)
    pred = N_STAGES * (-(i_tail / iring) * m1_tail + (i_head / iring) * m1_head) / (2 * math.pi) / DIVIDE
    print(f"pnoise check: df/dI from the ISF's dc part {pred:.4g} Hz/A against {dfdi_n:.4g} Hz/A simulated "
          f"(tails {i_tail / iring:.2f} and heads {i_head / iring:.2f} of IRING)")
    cpu.append(_cpu_s())
    print(f"pnoise: ngspice CPU seconds: trim {cpu[1] - cpu[0]:.1f} ({n_trim} transients; none when another "
          f"bench trimmed this corner first), vctrl_for {cpu[2] - cpu[1]:.1f} ({n_vctrl} transients), the "
          f"estimate's own {cpu[3] - cpu[2]:.1f} ({ntran} transients and the .noise decks)")
    figure("transients", ntran + b.count, "{:.0f}")
    figure("cpu_s", cpu[3] - cpu[0], "{:.1f}")
    figure("l100k_dbchz", l_dbc(total, FM), "{:.2f}")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m loutick.pnoise")
    p.add_argument("--corner", help="run outside signoff at this corner (a key of loutick.corners)")
    p.add_argument("--netlist", help="outside signoff: the leaf blocks' netlist (default: joined from ip/)")
    a = p.parse_args(argv)
    try:
        env = (spice.Environment.local(a.corner, netlist=a.netlist,
                                       dir=spice.ROOT / "build" / "runs" / f"pnoise_{a.corner}")
               if a.corner else spice.Environment.from_env())
        bench_pnoise(benches.Bench(env, "pnoise"))
    except (spice.SimError, measure.MeasureError, PnoiseError, RuntimeError, KeyError, OSError) as e:
        print(f"pnoise: failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
