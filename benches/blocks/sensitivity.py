"""Design script (outside CI): each device group's share of the untrimmed frequency's mismatch sigma.

The mismatch row's point is tt, VCTRL 0.8 V, RANGE 01. The frequency is split into its two parts:
- vtoi (with bias) sets IRING: an operating point of vtoi into a copy of the ring's NMOS diode gives IRING
  and, for each vtoi device, dI/I for its +sigma_VT; f moves by (d ln f / d ln IRING) times that;
- the ring and the Schmitt set f at that IRING: a transient of the two blocks fed IRING from a source
  gives the CK frequency over 30 to 40 periods (0.5 ns step), and each device's +-2 sigma_VT (a source in
  series with its gate) gives its one-sigma df/f as a central difference. d ln f / d ln IRING comes
  from the same deck at IRING x 0.95 and x 1.05.
A group of n independent equal devices (one representative perturbed) shares |df/f| x sqrt(n); the
groups are summed in quadrature. An instance written with mult=N m=N is N equal units with one mismatch
draw, scaled by 1/sqrt(N) in the kit's model: its gate is perturbed by sigma_VT(unit)/sqrt(N), which gives
that group's share directly (n = 1 in GROUPS).
--ring-alone measures the ring's share without the Schmitt: the ring fed IRING from a source, RING loaded
by one ring-stage PMOS switch's gate (the stand-in of benches/blocks/ring_alone.sp), f read on RING at the
middle of its swing; only the ring's groups are run then (IRING still comes from vtoi's operating point).
The tables printed are doc/mismatch.md's. A whole-clock run of each draw was tried first and read its
own numerical noise (about 0.3% between runs), so equal devices in equal stages came out with different
signs.

sigma_VT from sky130_fd_pr's models (libs.tech/combined/continuous/models_fet.spice, models_global.spice):
  nfet_01v8: 3.356 mV um / sqrt(W L) x (0.008*8/L + 0.992)(0.035*7/W + 0.965)(0.001*56/(W L) + 0.999)
  pfet_01v8: 5.856 mV um / sqrt(W L)
Run: python3 benches/blocks/sensitivity.py [--jobs 2] [--ring-alone]
"""
import argparse
import concurrent.futures as cf
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from loutick import measure, spice  # noqa: E402

# (block, representative instance, number of equal devices in the group, role)
GROUPS = [
    # vtoi (third circuit): each group one instance with mult (one draw), n = 1; at RANGE 01 the groups 2
    # and 3 are steered to VSS and set no part of IRING; the limit's devices are off inside the range
    ("vtoi", "XM1", 1, "follower"), ("vtoi", "XMD", 1, "PMOS diode, 8 units"),
    ("vtoi", "XMDC", 1, "diode cascodes, 8 units"), ("vtoi", "XMO0", 1, "output, 8 units always on"),
    ("vtoi", "XMC0", 1, "output cascodes, 8 units"), ("vtoi", "XMO1", 1, "group 1, 4 units"),
    ("vtoi", "XMC1", 1, "group-1 cascodes, 4 units"), ("vtoi", "XMS1", 1, "group-1 switch"),
    ("vtoi", "XMLI", 1, "limit's injection, 3 units"),
    # ring (third circuit): each group is one instance with mult (one draw), so n = 1
    ("ring", "XMND", 1, "NMOS diode"), ("ring", "XMNC", 1, "NMOS copy"), ("ring", "XMPD", 1, "PMOS diode"),
    ("ring", "XMH0", 1, "stage-1 heads"), ("ring", "XMH1", 1, "stage-2 heads"), ("ring", "XMH2", 1, "stage-3 heads"),
    ("ring", "XMT0", 1, "stage-1 tails"), ("ring", "XMT1", 1, "stage-2 tails"), ("ring", "XMT2", 1, "stage-3 tails"),
    ("ring", "XMS0", 1, "stage-1 PMOS switch"), ("ring", "XMS1", 1, "stage-2 PMOS switch"),
    ("ring", "XMS2", 1, "stage-3 PMOS switch"), ("ring", "XMEP", 1, "stage-1 ENQ PMOS"),
    ("ring", "XMEN", 1, "stage-1 ENQ NMOS"),
    ("ring", "XMCL0", 1, "stage-1 clamp"), ("ring", "XMCL1", 1, "stage-2 clamp"), ("ring", "XMCL2", 1, "stage-3 clamp"),
    # Schmitt (third circuit): the replica and the devices on VBP and VBN
    ("schmitt", "XMH", 1, "replica head, 3 units"), ("schmitt", "XMS", 1, "replica switch"),
    ("schmitt", "XMT", 1, "replica tail"), ("schmitt", "XMC", 1, "replica clamp"),
    ("schmitt", "XMS2", 1, "RING-low detector switch"), ("schmitt", "XMH2", 1, "detector head"),
    ("schmitt", "XMNPA", 4, "VBP helper NMOS, 4 in series"), ("schmitt", "XMPPA", 2, "VBP helper PMOS, 2 in series"),
    ("schmitt", "XMPBA", 4, "own-bias PMOS copy, 4 in series"),
]


def sigma_vt(kind, w, l):
    """One-sigma threshold mismatch (V) of one device, from the kit's model."""
    if kind == "nfet":
        g = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
        return 3.356e-3 * g / math.sqrt(w * l)
    return 5.856e-3 / math.sqrt(w * l)


def device(block, inst):
    """(kind, W, L, mult) of an instance in ip/<block>.spice (mult 1 when not written)."""
    for line in (spice.ROOT / "ip" / f"{block}.spice").read_text().splitlines():
        p = line.split()
        if p and p[0] == inst:
            kind = "nfet" if "nfet_01v8" in line else "pfet"
            w = float(re.search(r"\bW=([\d.]+)", line).group(1))
            l = float(re.search(r"\bL=([\d.]+)", line).group(1))
            m = re.search(r"\bmult=(\d+)", line)
            return kind, w, l, int(m.group(1)) if m else 1
    raise SystemExit(f"{inst} is not in ip/{block}.spice")


def perturbed(block, inst, dv):
    """ip/<block>.spice with a source of dv in series with inst's gate (inst=None: unchanged)."""
    text = (spice.ROOT / "ip" / f"{block}.spice").read_text()
    if inst is None:
        return text
    out = []
    for line in text.splitlines():
        p = line.split()
        if p and p[0] == inst:
            gate = p[2]
            p[2] = f"{inst.lower()}_g"
            out += [" ".join(p), f"V{inst}G {inst.lower()}_g {gate} {dv}"]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def run_dir(tag):
    folder = spice.ROOT / "build" / "runs" / f"sens_{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "no_top.spice").write_text("* the blocks are instantiated by the deck itself\n")
    return folder


def iring(tag, block=None, inst=None, dv=0.0):
    """IRING (A) of vtoi and bias at VCTRL 0.8 V, RANGE 01, into a copy of the ring's NMOS diode (op)."""
    folder = run_dir(tag)
    cells = folder / "cells.spice"
    cells.write_text(perturbed("bias", *((inst, dv) if block == "bias" else (None, 0)))
                     + perturbed("vtoi", *((inst, dv) if block == "vtoi" else (None, 0))))
    env = spice.Environment.local("tt", netlist=cells, dir=folder, top=folder / "no_top.spice")
    diode = "\n".join(line.replace("VBN", "ird").replace("VSS", "0") for line in
                      (spice.ROOT / "ip" / "ring.spice").read_text().splitlines() if line.startswith("XMND"))
    body = f"""VDD vdd 0 {env.vdd}
VC vctrl 0 0.8
IREF vdd iref 1u
XB iref vcasp ifl vdd 0 bias
VFL ifl 0 0
X1 vctrl 0 vdd vcasp iring 0 vdd 0 vtoi
VM iring ird 0
{diode}
"""
    r = spice.run(env, "op", body, ["op"], ["i(vm)"])
    return float(r.v["i(vm)"][0])


# The ring fed IRING from a source into VBN, EN rising at 0.2 us through 1 kOhm; `load` is what hangs on
# RING (the Schmitt, or the stand-in of benches/blocks/ring_alone.sp: one ring-stage switch's gate)
RING_LOAD_ALONE = ("XLD vdd ring vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 "
                   "ps=2.58")
RING_LOAD_SCHMITT = "XS ring vbp vbn ck vdd 0 schmitt\nCCK ck 0 10f"


def ring_body(vdd, i_ring, load):
    return f"""VDD vdd 0 {vdd}
VEN en_s 0 pwl(0 0 0.2u 0 0.202u {vdd})
REN en_s en 1k
IR vdd vbn {i_ring}
XR vbn en ring vbp su vdd 0 ring
{load}
.option reltol=1e-4
"""


def rise_rate_mhz(t, v, level, periods, what, after=3e-6):
    """Frequency (MHz) over the first `periods` periods of v's rises through level after `after`; fewer
    than `periods` whole periods there is an error (periods is an int, or (least, most))."""
    least, most = (periods, periods) if isinstance(periods, int) else periods
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[edges > after][:most + 1]
    if len(edges) < least + 1:
        raise spice.SimError(f"{what}: only {len(edges)} rises after {after * 1e6:g} us, fewer than {least} periods")
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6


def mid_level(t, v, after=3e-6):
    """The middle of v's swing after `after`."""
    late = t > after
    return 0.5 * (v[late].max() + v[late].min())


def fring(tag, i_ring, block=None, inst=None, dv=0.0):
    """CK frequency (MHz) of the ring and the Schmitt fed i_ring from a source, over 30 to 40 periods."""
    folder = run_dir(tag)
    cells = folder / "cells.spice"
    cells.write_text(perturbed("ring", *((inst, dv) if block == "ring" else (None, 0)))
                     + perturbed("schmitt", *((inst, dv) if block == "schmitt" else (None, 0))))
    env = spice.Environment.local("tt", netlist=cells, dir=folder, top=folder / "no_top.spice")
    r = spice.run(env, "tran", ring_body(env.vdd, i_ring, RING_LOAD_SCHMITT), ["tran 0.5n 20u 0 0.5n"], ["v(ck)"])
    return rise_rate_mhz(r.t, r.v["v(ck)"], env.vdd / 2, (30, 40), f"{tag}: CK")


def fring_alone(tag, i_ring, block=None, inst=None, dv=0.0):
    """Ring frequency (MHz) of the ring alone fed i_ring, read on RING over 30 to 40 periods."""
    folder = run_dir(tag)
    cells = folder / "cells.spice"
    cells.write_text(perturbed("ring", *((inst, dv) if block == "ring" else (None, 0))))
    env = spice.Environment.local("tt", netlist=cells, dir=folder, top=folder / "no_top.spice")
    r = spice.run(env, "tran", ring_body(env.vdd, i_ring, RING_LOAD_ALONE), ["tran 0.5n 20u 0 0.5n"], ["v(ring)"])
    v = r.v["v(ring)"]
    return rise_rate_mhz(r.t, v, mid_level(r.t, v), (30, 40), f"{tag}: RING")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--ring-alone", action="store_true",
                    help="the ring alone, f on RING; only the ring's groups")
    a = ap.parse_args()
    groups = [g for g in GROUPS if g[0] == "ring" or not a.ring_alone]
    freq = fring_alone if a.ring_alone else fring
    i0 = iring("i_nominal")
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        f0 = ex.submit(freq, "f_nominal", i0)
        fup = ex.submit(freq, "f_iup", i0 * 1.05)
        fdn = ex.submit(freq, "f_idn", i0 * 0.95)
        jobs = {}
        for b, i, n, role in groups:
            kind, w, l, mult = device(b, i)
            sg = sigma_vt(kind, w, l) / math.sqrt(mult)
            if b == "vtoi":
                jobs[(b, i)] = (ex.submit(iring, f"{b}_{i}", b, i, sg), None, n, role, kind, w, l, sg)
            else:
                jobs[(b, i)] = (ex.submit(freq, f"{b}_{i}_p", i0, b, i, 2 * sg),
                                ex.submit(freq, f"{b}_{i}_m", i0, b, i, -2 * sg), n, role, kind, w, l, sg)
        f0 = f0.result()
        slope = math.log(fup.result() / fdn.result()) / math.log(1.05 / 0.95)
        rows = []
        for (b, i), (j1, j2, n, role, kind, w, l, sg) in jobs.items():
            if b == "vtoi":
                d = 100 * slope * (j1.result() - i0) / i0
            else:
                d = 100 * (j1.result() - j2.result()) / f0 / 4
            rows.append((b, role, i, n, kind, w, l, sg, d, abs(d) * math.sqrt(n)))
    what = "the ring alone at that IRING: f(RING)" if a.ring_alone else "ring and Schmitt at that IRING: f(CK)"
    print(f"IRING = {i0 * 1e9:.2f} nA (tt, VCTRL 0.8 V, RANGE 01); {what} = {f0:.4f} MHz; "
          f"d ln f / d ln IRING = {slope:.3f}\n")
    print("sigma_VT is the instance's: the unit's over sqrt(mult)\n")
    print("| block | group | instance | n | device | sigma_VT mV | df/f one device % | group share % |")
    print("|---|---|---|---|---|---|---|---|")
    for b, role, i, n, kind, w, l, sg, d, g in rows:
        print(f"| {b} | {role} | {i} | {n} | {kind} {w:g}/{l:g} | {sg * 1e3:.2f} | {d:+.3f} | {g:.3f} |")
    for blk in sorted({r[0] for r in rows}):
        tot = math.sqrt(sum(r[9] ** 2 for r in rows if r[0] == blk))
        print(f"\n{blk}: {tot:.2f} % in quadrature")
    print(f"\ntotal: {math.sqrt(sum(r[9] ** 2 for r in rows)):.2f} % in quadrature")


if __name__ == "__main__":
    main()
