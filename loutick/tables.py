"""Sizing tables for loutick from ngspice sweeps of the kit's devices, at one corner.

    python3 -m loutick.tables [--corner tt] [--out build/tables]

Writes into the output folder (all generated, none committed):
- gmid_nfet.csv, gmid_pfet.csv: W = 1 um, L = 0.15 to 32 um, |VGS| 0 to 1.8 V at |VDS| = 0.9 V
  (ID/W, gm, gds, gm/ID, cgg, the model's VT) with ID/W, gm, gds, gm/ID again at |VDS| = 0.3 V;
  the kit's longest device is 20 um, so L = 32 um is two L = 16 um devices in series;
- vt.csv: VT per device and L, two definitions: vt_cc_v, the |VGS| where ID = 100 nA * W/L at
  |VDS| = 0.9 V (constant current), and vth_model_v, BSIM4's own vth at |VGS| = |VDS| = 0.9 V,
  VSB = 0;
- mismatch.csv: a fixed-seed mismatch run (MC_MM_SWITCH = 1) of 30 separate pairs per (W, L),
  every device at |VGS| = |VDS| = 0.9 V: sigma(dVth) and sigma(dID/ID) of the pair difference,
  Avt = sigma(dVth)*sqrt(WL), and Avt again from the currents; with 30 samples a sigma is known to
  about +/-13% (1 sigma). The kit scales its threshold mismatch with W and L beyond 1/sqrt(WL), so
  Avt is given per geometry;
- delay.csv: a current-starved inverter (the ring's stage) driven by a like stage, after a 10 us
  rest (the head and tail drain nodes parked at the rails): rise and fall delays at 50%,
  10-90% edge times, the output's 50% crossings per edge and the supply charge per edge, against
  the starving current and the load;
- res_high_po.csv: resistance per drawn square (from two lengths) and head resistance, at 27 C and
  at the corner's temperature;
- gmid.png (gm/ID against ID/W) and delay.png (delay against starving current).

One ngspice process at a time, one thread each; the decks and logs stay in <out>/runs/.
"""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from loutick import corners, measure, spice

# -- what is swept --------------------------------------------------------------------------------
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
GMID_W_UM = 1.0
GMID_L_UM = (0.15, 0.5, 1, 2, 4, 8, 16, 32)
VDS_V, VDS_LOW_V = 0.9, 0.3
VGS_STOP_V, VGS_STEP_V = 1.8, 0.01
LMAX_UM = 20                     # the kit's longest single device (its model bins end at 20.2 um)
DVDS_V = 0.01                    # drain step for a stack's gds
VT_CC_A = 100e-9                 # constant-current VT: ID = VT_CC_A * W/L

MM_SEED = 11                     # fixed seed of the mismatch run
MM_PAIRS = 30                    # samples of the pair difference per geometry
MM_BIAS_V = 0.9                  # |VGS| = |VDS| of every mismatch device
MM_GEOMS = {                     # (W, L) um: ring switch, two squares, ring tail or head
    "nfet": ((0.42, 0.15), (1, 1), (4, 4), (1, 16)),
    "pfet": ((0.42, 0.15), (1, 1), (4, 4), (2, 16)),
}

DELAY_I_UA = (0.1, 0.2, 0.5, 1, 2)
DELAY_C_FF = (5, 10, 20)
INV_W, INV_L = 0.42, 0.15        # the stage's switches
HEAD_W, HEAD_L = 2, 16           # PMOS head and its diode
TAIL_W, TAIL_L = 1, 16           # NMOS tail and its diode
T_RISE_S, T_FALL_S, T_STOP_S = 2e-6, 12e-6, 22e-6   # source edges; 10 us settles 0.1 uA into 20 fF

RES_W_UM = (0.35, 1.0)
RES_L_UM = (20, 100)             # two lengths: the slope is the body, the intercept the heads

SUMMARY_IDW = (0.01, 0.1, 1.0)   # uA/um, gm/ID read-outs for the summary
PLOT_IDW_MIN = 1e-11             # A/um: below it a stack's drain current is junction leakage


# -- netlist pieces (pure) ------------------------------------------------------------------------

def junction(w_um):
    """Single-finger drain/source areas and perimeters in the kit's um units."""
    ad = w_um * 0.29
    pd = 2 * (w_um + 0.29)
    return ad, pd


def mos(name, dev, d, g, s, b, w, l):
    """One X line for a kit MOS with its junction areas given."""
    if dev not in DEVICES:
        raise ValueError(f"unknown device {dev!r}")
    ad, pd = junction(w)
    return (f"{name} {d} {g} {s} {b} {DEVICES[dev]} w={w:g} l={l:g} "
            f"ad={ad:.6g} as={ad:.6g} pd={pd:.6g} ps={pd:.6g}")


def probe(inst, dev, param):
    """ngspice's name for a parameter of the BSIM4 device inside a kit MOS subcircuit."""
    return f"@m.{inst.lower()}.m{DEVICES[dev]}[{param}]"


def _lname(x):
    """A number as part of a name: 0.15 -> 0p15, -40 -> m40."""
    return f"{x:g}".replace(".", "p").replace("-", "m")


def gmid_deck(dev, l_list=GMID_L_UM, w=GMID_W_UM):
    """(netlist lines, control lines, vectors, instance names) of one device type's gm/ID sweep.

    All L at both VDS hang on one swept gate source; the PMOS sees the same magnitudes through
    reversed sources (source and body at 0 V, gate and drain below it). An L beyond the kit's
    longest device (LMAX_UM) is a series stack of equal devices with one gate, each stack with its
    own drain source, plus a third stack at VDS + DVDS_V for gds.
    """
    sign = "" if dev == "nfet" else "-"
    lines = []
    if dev == "nfet":
        lines += ["Vgs g 0 0", f"Vda da 0 {VDS_V:g}", f"Vdb db 0 {VDS_LOW_V:g}"]
    else:
        lines += ["Vgs 0 g 0", f"Vda 0 da {VDS_V:g}", f"Vdb 0 db {VDS_LOW_V:g}"]
    vectors, names = [], []
    for l in l_list:
        ia, ib = f"xa{_lname(l)}", f"xb{_lname(l)}"
        if l <= LMAX_UM:
            lines.append(mos(ia, dev, "da", "g", "0", "0", w, l))
            lines.append(mos(ib, dev, "db", "g", "0", "0", w, l))
            vectors += [probe(ia, dev, p) for p in ("id", "gm", "gds", "cgg", "vth")]
            vectors += [probe(ib, dev, p) for p in ("id", "gm", "gds")]
        else:
            n = math.ceil(l / LMAX_UM)
            for inst, vds in ((ia, VDS_V), (ib, VDS_LOW_V), (f"xc{_lname(l)}", VDS_V + DVDS_V)):
                d = f"d{inst}"
                lines.append(f"V{inst} {d if not sign else 0} {0 if not sign else d} {vds:g}")
                for k in range(n):
                    top = d if k == 0 else f"{inst}_{k}"
                    bot = "0" if k == n - 1 else f"{inst}_{k + 1}"
                    lines.append(mos(f"{inst}s{k}", dev, top, "g", bot, "0", w, l / n))
                vectors.append(f"i(v{inst})")
            vectors += [probe(f"{ia}s{k}", dev, "cgg") for k in range(n)]
        names.append((l, ia, ib))
    control = [f"dc vgs 0 {VGS_STOP_V:g} {VGS_STEP_V:g}"]
    return lines, control, vectors, names


def mismatch_deck(dev, geoms, pairs=MM_PAIRS, bias=MM_BIAS_V):
    """A deck of `pairs` separate device pairs per geometry, all at |VGS| = |VDS| = bias.

    The gate source is swept over bias +/- 0.1 V in 0.1 V steps (three points, so the data file
    has an increasing scale); the middle point is the one read.
    """
    if dev == "nfet":
        lines = ["Vgs g 0 0", f"Vds d 0 {bias:g}"]
    else:
        lines = ["Vgs 0 g 0", f"Vds 0 d {bias:g}"]
    vectors, groups = [], []
    for gi, (w, l) in enumerate(geoms):
        insts = []
        for k in range(pairs):
            pair = []
            for side in "ab":
                inst = f"x{side}{gi}_{k}"
                lines.append(mos(inst, dev, "d", "g", "0", "0", w, l))
                vectors += [probe(inst, dev, p) for p in ("id", "vth", "gm")]
                pair.append(inst)
            insts.append(tuple(pair))
        groups.append(((w, l), insts))
    control = [f"dc vgs {bias - 0.1:g} {bias + 0.1:g} 0.1"]
    return lines, control, vectors, groups


def stage(tag, dev_in, out, sup, bp, bn, c_ff):
    """A starved inverter: PMOS head over the pull-up, NMOS tail under the pull-down, load C."""
    h, t = f"h{tag}", f"t{tag}"
    return [
        mos(f"xh{tag}", "pfet", h, bp, sup, sup, HEAD_W, HEAD_L),
        mos(f"xp{tag}", "pfet", out, dev_in, h, sup, INV_W, INV_L),
        mos(f"xn{tag}", "nfet", out, dev_in, t, "0", INV_W, INV_L),
        mos(f"xt{tag}", "nfet", t, bn, "0", "0", TAIL_W, TAIL_L),
        f"cl{tag} {out} 0 {c_ff:g}f",
    ]


def delay_deck(vdd, i_list=DELAY_I_UA, c_list=DELAY_C_FF):
    """One transient deck with a driver stage and a measured stage for every (I, C).

    The diode-connected copies (PMOS W=2 L=16, NMOS W=1 L=16) each take I, so head and tail carry
    I. The source edge feeds a like stage, whose slow output drives the measured stage; the
    measured stage has its own supply source, so its charge per edge can be read.
    """
    lines = [f"Vdd vdd 0 {vdd:g}",
             f"Vin src 0 pwl(0 0 {T_RISE_S:g} 0 {T_RISE_S + 1e-9:g} {vdd:g} "
             f"{T_FALL_S:g} {vdd:g} {T_FALL_S + 1e-9:g} 0)"]
    vectors, cases = [], []
    for i_ua in i_list:
        for c_ff in c_list:
            k = len(cases)
            bn, bp, mid, out, sup = f"bn{k}", f"bp{k}", f"m{k}", f"o{k}", f"s{k}"
            lines += [f"Ibn{k} vdd {bn} {i_ua:g}u",
                      mos(f"xdn{k}", "nfet", bn, bn, "0", "0", TAIL_W, TAIL_L),
                      f"Ibp{k} {bp} 0 {i_ua:g}u",
                      mos(f"xdp{k}", "pfet", bp, bp, "vdd", "vdd", HEAD_W, HEAD_L),
                      f"Vs{k} {sup} 0 {vdd:g}"]
            lines += stage(f"a{k}", "src", mid, "vdd", bp, bn, c_ff)
            lines += stage(f"b{k}", mid, out, sup, bp, bn, c_ff)
            vectors += [f"v({mid})", f"v({out})", f"i(vs{k})"]
            cases.append((i_ua, c_ff, f"v({mid})", f"v({out})", f"i(vs{k})"))
    control = [f"tran 0.2n {T_STOP_S:g} 0 2n"]
    return lines, control, vectors, cases


def res_deck(w_list=RES_W_UM, l_list=RES_L_UM):
    """res_high_po bars of each width and length at 1 V, swept over temperature."""
    lines, vectors, cases = [], [], []
    for w in w_list:
        for l in l_list:
            k = len(cases)
            lines += [f"Vr{k} r{k} 0 1",
                      f"xr{k} r{k} 0 0 sky130_fd_pr__res_high_po w={w:g} l={l:g}"]
            vectors.append(f"i(vr{k})")
            cases.append((w, l, f"i(vr{k})"))
    control = ["dc temp -40 105 1"]
    return lines, control, vectors, cases


# -- reductions (pure) ----------------------------------------------------------------------------

def gmid_rows(dev, vgs, v, names, w=GMID_W_UM):
    """Rows of the gm/ID table from a gm/ID run's vectors (magnitudes throughout).

    A single device's figures are its BSIM4 values; a stack's (L > LMAX_UM) come from its drain
    currents: gm = ID * d ln(ID)/dVGS (central differences, exact for an exponential), gds from
    the stack at VDS + DVDS_V, cgg the sum over its devices, and no model VT. A drain current
    includes the drain junction's leakage, which sets a stack's ID/W below about 1e-11 A/um.
    """
    vgs = np.asarray(vgs, float)
    rows = []
    for l, ia, ib in names:
        if l <= LMAX_UM:
            ida, idb = (np.abs(v[probe(x, dev, "id")]) for x in (ia, ib))
            gma, gmb = (np.abs(v[probe(x, dev, "gm")]) for x in (ia, ib))
            gdsa, gdsb = (np.abs(v[probe(x, dev, "gds")]) for x in (ia, ib))
            cgg = np.abs(v[probe(ia, dev, "cgg")])
            vth = np.abs(v[probe(ia, dev, "vth")])
        else:
            ic = "xc" + ia[2:]
            ida, idb, idc = (np.abs(v[f"i(v{x})"]) for x in (ia, ib, ic))
            gma, gmb = derivative_gm(vgs, ida), derivative_gm(vgs, idb)
            gdsa = (idc - ida) / DVDS_V
            gdsb = np.full(vgs.size, np.nan)
            n = math.ceil(l / LMAX_UM)
            cgg = sum(np.abs(v[probe(f"{ia}s{k}", dev, "cgg")]) for k in range(n))
            vth = np.full(vgs.size, np.nan)
        for j, x in enumerate(vgs):
            rows.append({
                "device": dev, "w_um": w, "l_um": l, "vgs_v": round(float(x), 6),
                "id_per_w_a_um": ida[j] / w, "gm_s": gma[j], "gds_s": gdsa[j],
                "gm_id_per_v": gm_over_id(gma[j], ida[j]),
                "cgg_f": cgg[j], "vth_model_v": vth[j],
                "id_per_w_vds03_a_um": idb[j] / w, "gm_vds03_s": gmb[j], "gds_vds03_s": gdsb[j],
                "gm_id_vds03_per_v": gm_over_id(gmb[j], idb[j]),
            })
    return rows


def derivative_gm(vgs, i_d, floor=1e-18):
    """gm from a swept drain current: ID * d ln(ID)/dVGS by central differences."""
    i_d = np.maximum(np.abs(np.asarray(i_d, float)), floor)
    return i_d * np.gradient(np.log(i_d), np.asarray(vgs, float))


def gm_over_id(gm, i_d, floor=1e-15):
    """gm/ID in 1/V; NaN below a current floor, where the ratio is numerical noise."""
    return float(gm / i_d) if i_d > floor else float("nan")


def vt_constant_current(vgs, i_d, w, l, i0=VT_CC_A):
    """|VGS| where |ID| first reaches i0*W/L, interpolated on log(ID); raises if never reached."""
    vgs = np.asarray(vgs, float)
    i_d = np.abs(np.asarray(i_d, float))
    target = i0 * w / l
    above = np.nonzero(i_d >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"ID never crosses {target:.3g} A inside the sweep (W={w}, L={l})")
    k = int(above[0])
    y0, y1 = math.log(max(i_d[k - 1], 1e-30)), math.log(i_d[k])
    return float(vgs[k - 1] + (math.log(target) - y0) / (y1 - y0) * (vgs[k] - vgs[k - 1]))


def gmid_at(rows, l, id_per_w, key="gm_id_per_v"):
    """Interpolate a gm/ID-table column at ID/W (A/um) for one L, on log(ID/W)."""
    sel = [r for r in rows if r["l_um"] == l and r["id_per_w_a_um"] > 0 and math.isfinite(r[key])]
    if not sel:
        raise ValueError(f"no table rows for L = {l}")
    x = np.log([r["id_per_w_a_um"] for r in sel])
    y = np.array([r[key] for r in sel])
    order = np.argsort(x)
    x, y = x[order], y[order]
    lx = math.log(id_per_w)
    if lx < x[0] or lx > x[-1]:
        raise ValueError(f"ID/W = {id_per_w:.3g} A/um is outside the sweep at L = {l}")
    return float(np.interp(lx, x, y))


def pair_stats(ida, idb, vtha, vthb, w, l, gm_id=None):
    """Mismatch figures of pairs: sigma of (a - b) for Vth (V) and for ID relative to the mean.

    Avt = sigma(dVth)*sqrt(W*L) in mV*um, Pelgrom's pair definition. With the pairs' mean gm/ID
    (1/V), Avt is found again from the currents, sigma(dID/ID)/(gm/ID)*sqrt(W*L): the kit models
    threshold mismatch only, so the two agree where the device is near linear over sigma(dVth).
    """
    ida, idb = np.abs(np.asarray(ida, float)), np.abs(np.asarray(idb, float))
    vtha, vthb = np.abs(np.asarray(vtha, float)), np.abs(np.asarray(vthb, float))
    if ida.size < 2 or not (ida.size == idb.size == vtha.size == vthb.size):
        raise ValueError("pair statistics need at least two pairs of equal-length arrays")
    dvth = vtha - vthb
    di = (ida - idb) / (0.5 * (ida + idb))
    s_vth = float(np.std(dvth, ddof=1))
    s_di = float(np.std(di, ddof=1))
    out = {"w_um": w, "l_um": l, "pairs": int(ida.size),
           "sigma_dvth_mv": s_vth * 1e3, "sigma_did_pct": s_di * 100,
           "avt_mv_um": s_vth * 1e3 * math.sqrt(w * l)}
    if gm_id is not None:
        out["gm_id_per_v"] = float(gm_id)
        out["avt_from_id_mv_um"] = s_di / gm_id * 1e3 * math.sqrt(w * l)
    return out


def edge_figures(t, vin, vout, isup, vdd, t_rise, t_fall, t_stop):
    """Delays, edge times and supply charge of one starved stage (an inverting stage).

    The source edge at t_rise makes the stage's input fall and its output rise; the one at t_fall
    the reverse. A starved stage's node can first jump by charge sharing with its switch's
    source node and then slew on the starving current, so an edge may cross 50% more than once:
    the delay runs from the input's first 50% crossing to the output's first, the 10-90% edge
    time from the first 10% (90% for a fall) crossing to the last 90% (10%) one, and the number
    of output 50% crossings per edge is kept (1 is a clean edge). The charge per edge is the
    supply charge from one source edge to the next, less the static current over that time (the
    mean of the window's last tenth), in fC; isup is the current into the supply source's + node
    (ngspice's sign), so the charge drawn is its negative.
    """
    half = 0.5 * vdd

    def inside(x, t0, t1):
        return x[(x > t0) & (x < t1)]

    def one(edge_in, edge_out, t0, t1):
        cin = inside(measure.crossings(t, vin, half, edge_in), t0, t1)
        cout = inside(measure.crossings(t, vout, half, edge_out), t0, t1)
        if cin.size == 0 or cout.size == 0 or cout[0] < cin[0]:
            raise measure.MeasureError(
                f"no {edge_in} input then {edge_out} output 50% crossing in [{t0:.3g}, {t1:.3g}] s")
        lo, hi = (0.1, 0.9) if edge_out == "rise" else (0.9, 0.1)
        a = inside(measure.crossings(t, vout, lo * vdd, edge_out), t0, t1)
        b = inside(measure.crossings(t, vout, hi * vdd, edge_out), t0, t1)
        if a.size == 0 or b.size == 0:
            raise measure.MeasureError(f"output does not swing 10 to 90% in [{t0:.3g}, {t1:.3g}] s")
        span = t1 - t0
        i_static = measure.average_ua(t, isup, t1 - 0.1 * span, t1) * 1e-6
        q = (measure.average_ua(t, isup, t0, t1) * 1e-6 - i_static) * span
        return (cout[0] - cin[0]) * 1e9, (b[-1] - a[0]) * 1e9, -q * 1e15, int(cout.size)

    tpr, tr, qr, nr = one("fall", "rise", t_rise, t_fall)
    tpf, tf, qf, nf = one("rise", "fall", t_fall, t_stop)
    return {"tp_rise_ns": tpr, "tp_fall_ns": tpf, "t_rise_ns": tr, "t_fall_ns": tf,
            "q_rise_fc": qr, "q_fall_fc": qf, "cross_rise": nr, "cross_fall": nf}


def sheet_resistance(w, l1, r1, l2, r2):
    """(ohms per drawn square, head resistance) of a resistor bar from two lengths."""
    if l2 == l1:
        raise ValueError("two different lengths are needed")
    rsq = (r2 - r1) / (l2 - l1) * w
    return rsq, r1 - rsq * l1 / w


def pick_temp(temps, want, tol=0.01):
    """Index of the sweep temperature equal to `want` (within tol), or an error."""
    temps = np.asarray(temps, float)
    k = int(np.argmin(np.abs(temps - want)))
    if abs(temps[k] - want) > tol:
        raise ValueError(f"{want} C is not in the temperature sweep")
    return k


def write_csv(path, rows, fields=None):
    if not rows:
        raise ValueError(f"{path}: no rows to write")
    fields = fields or list(rows[0])
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=fields)
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{r[k]:.6g}" if isinstance(r[k], float) else r[k]) for k in fields})


# -- the runs -------------------------------------------------------------------------------------

class Tables:
    def __init__(self, corner, out):
        if corner not in corners.CORNERS:
            raise SystemExit(f"unknown corner {corner!r}; known: {', '.join(corners.CORNERS)}")
        self.corner = corner
        _, self.vdd, self.temp, _ = corners.CORNERS[corner]
        self.out = Path(out)
        self.runs = self.out / "runs"
        self.runs.mkdir(parents=True, exist_ok=True)
        self.hdr = self.runs / "header.spice"
        self.hdr.write_text(corners.header(corner))
        self.hdr_mm = self.runs / "header_mm.spice"
        self.hdr_mm.write_text(corners.header(corner, mismatch=True, seed=MM_SEED))
        self.summary = []

    def _run(self, name, lines, control, vectors, header=None):
        inc = f'.include "{(header or self.hdr).resolve()}"'
        return spice.run_deck(self.runs, name, [inc, *lines], control, vectors, timeout=240)

    def note(self, name, value, fmt="{:.4g}"):
        self.summary.append(f"{name} = {fmt.format(value)}")
        print(self.summary[-1], flush=True)

    def gmid(self):
        self.gmid_tables, vt_rows = {}, []
        for dev in DEVICES:
            lines, control, vectors, names = gmid_deck(dev)
            res = self._run(f"gmid_{dev}", lines, control, vectors)
            rows = gmid_rows(dev, res.t, res.v, names)
            write_csv(self.out / f"gmid_{dev}.csv", rows)
            self.gmid_tables[dev] = rows
            j = int(np.argmin(np.abs(res.t - VDS_V)))
            for l, ia, _ in names:
                i_d = [r["id_per_w_a_um"] * GMID_W_UM for r in rows if r["l_um"] == l]
                vt_rows.append({"device": dev, "w_um": GMID_W_UM, "l_um": l,
                                "vt_cc_v": vt_constant_current(res.t, i_d, GMID_W_UM, l),
                                "vth_model_v": (abs(res.v[probe(ia, dev, "vth")][j])
                                                if l <= LMAX_UM else float("nan"))})
            for l in (1, 16):
                for idw in SUMMARY_IDW:
                    self.note(f"gmid_{dev}_l{_lname(l)}_at_{_lname(idw)}ua_um",
                              gmid_at(rows, l, idw * 1e-6), "{:.1f}")
        write_csv(self.out / "vt.csv", vt_rows)
        for r in vt_rows:
            if r["l_um"] in (0.15, 1, 16):
                self.note(f"vt_cc_{r['device']}_l{_lname(r['l_um'])}_v", r["vt_cc_v"], "{:.3f}")

    def mismatch(self):
        rows = []
        for dev in DEVICES:
            lines, control, vectors, groups = mismatch_deck(dev, MM_GEOMS[dev])
            res = self._run(f"mismatch_{dev}", lines, control, vectors, header=self.hdr_mm)
            j = int(np.argmin(np.abs(res.t - MM_BIAS_V)))
            for (w, l), insts in groups:
                col = {p: (np.array([res.v[probe(a, dev, p)][j] for a, _ in insts]),
                           np.array([res.v[probe(b, dev, p)][j] for _, b in insts]))
                       for p in ("id", "vth", "gm")}
                gm = np.abs(np.concatenate(col["gm"]))
                gm_id = float(np.mean(gm / np.abs(np.concatenate(col["id"]))))
                s = pair_stats(*col["id"], *col["vth"], w, l, gm_id)
                rows.append({"device": dev, **s, "seed": MM_SEED, "bias_v": MM_BIAS_V})
                self.note(f"avt_{dev}_w{_lname(w)}_l{_lname(l)}_mv_um", s["avt_mv_um"], "{:.2f}")
        write_csv(self.out / "mismatch.csv", rows)
        self.mismatch_rows = rows

    def delay(self):
        lines, control, vectors, cases = delay_deck(self.vdd)
        res = self._run("delay", lines, control, vectors)
        rows = []
        for i_ua, c_ff, vin, vout, isup in cases:
            fig = edge_figures(res.t, res.v[vin], res.v[vout], res.v[isup], self.vdd,
                               T_RISE_S, T_FALL_S, T_STOP_S)
            rows.append({"i_ua": float(i_ua), "c_ff": float(c_ff), "vdd_v": self.vdd, **fig})
        write_csv(self.out / "delay.csv", rows)
        self.delay_rows = rows
        for r in rows:
            if r["i_ua"] == 0.5 and r["c_ff"] == 10:
                self.note("delay_0p5ua_10ff_tp_rise_ns", r["tp_rise_ns"], "{:.1f}")
                self.note("delay_0p5ua_10ff_tp_fall_ns", r["tp_fall_ns"], "{:.1f}")
                self.note("delay_0p5ua_10ff_q_rise_fc", r["q_rise_fc"], "{:.1f}")
                self.note("delay_0p5ua_10ff_q_fall_fc", r["q_fall_fc"], "{:.1f}")

    def resistors(self):
        lines, control, vectors, cases = res_deck()
        res = self._run("res_high_po", lines, control, vectors)
        rows = []
        for temp in sorted({27.0, float(self.temp)}):
            k = pick_temp(res.t, temp)
            for w in RES_W_UM:
                (l1, r1), (l2, r2) = [(l, 1.0 / abs(res.v[vec][k]))
                                      for ww, l, vec in cases if ww == w]
                rsq, rhead = sheet_resistance(w, l1, r1, l2, r2)
                rows.append({"w_um": w, "temp_c": temp, "rsq_ohm": rsq, "rhead_ohm": rhead,
                             f"r_l{l1:g}_ohm": r1, f"r_l{l2:g}_ohm": r2})
                self.note(f"rsq_high_po_w{_lname(w)}_{_lname(temp)}c_ohm", rsq, "{:.1f}")
        write_csv(self.out / "res_high_po.csv", rows)

    def plots(self):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        fig, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
        for ax, dev in zip(axes, DEVICES):
            for l in GMID_L_UM:
                rs = [r for r in self.gmid_tables[dev]
                      if r["l_um"] == l and r["id_per_w_a_um"] > PLOT_IDW_MIN]
                ax.semilogx([r["id_per_w_a_um"] * 1e6 for r in rs], [r["gm_id_per_v"] for r in rs],
                            label=f"L = {l:g} um")
            ax.set_title(f"{DEVICES[dev]}, W = 1 um, |VDS| = {VDS_V:g} V")
            ax.set_xlabel("ID/W (uA/um)")
            ax.grid(True, which="both", alpha=0.3)
        axes[0].set_ylabel("gm/ID (1/V)")
        axes[1].legend(fontsize=7)
        fig.suptitle(f"gm/ID, schematic (ngspice), {self.corner}")
        fig.tight_layout()
        fig.savefig(self.out / "gmid.png", dpi=100)
        plt.close(fig)

        fig, ax = plt.subplots(figsize=(6, 4))
        for c in DELAY_C_FF:
            rs = [r for r in self.delay_rows if r["c_ff"] == c]
            line, = ax.loglog([r["i_ua"] for r in rs], [r["tp_rise_ns"] for r in rs], "o-",
                              label=f"{c:g} fF rise")
            ax.loglog([r["i_ua"] for r in rs], [r["tp_fall_ns"] for r in rs], "s--",
                      color=line.get_color(), label=f"{c:g} fF fall")
        ax.set_xlabel("starving current I (uA)")
        ax.set_ylabel("delay at 50% (ns)")
        ax.set_title(f"starved inverter delay, schematic (ngspice), {self.corner}")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(self.out / "delay.png", dpi=100)
        plt.close(fig)

    def all(self):
        self.gmid()
        self.mismatch()
        self.delay()
        self.resistors()
        self.plots()
        (self.out / "summary.txt").write_text(
            f"# sizing tables, {self.corner} ({self.vdd} V, {self.temp} C), "
            "written by python3 -m loutick.tables\n" + "\n".join(self.summary) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m loutick.tables",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", help="a corner of loutick.corners (default tt)")
    ap.add_argument("--out", default=str(spice.ROOT / "build" / "tables"),
                    help="output folder (default build/tables in the project)")
    args = ap.parse_args(argv)
    try:
        Tables(args.corner, args.out).all()
    except (spice.SimError, ValueError, RuntimeError) as exc:
        sys.stderr.write(f"tables failed: {exc}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
