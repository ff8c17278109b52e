"""ring: the layout of ip/ring.spice (subcircuit `ring`), drawn with gdstk. Writes build/ring/ring.gds.

    python3 layout/ring.py [--out build/ring/ring.gds]
    python3 layout/ring.py --check ip/ring.spice      # DEVICES against the schematic, draws nothing

Floorplan (y up):

    VDD rail over the n-tap strip -----------------------------------------------------------------
    PMOS row: dummy | stage 1 heads | stage 2 | PMOS diode | stage 2 | stage 3 heads | dummy
      zone P: metal-2 tracks of the head nodes (sp0..sp2) and VBP
      switch block (n-well, n-tap strip on top): a column a stage, its switch(es) and clamp
      node bars (metal 1), RING's loop back (metal 4)                       zone L (VBN, VBP, SU, ENQ)
    start-up MIM | start-up pulls | ENQ's NMOS | p-tap | NMOS row: dummy | diode | tails | copy, diode
    VSS rail over the p-tap strip (VSS is the only substrate tie) ---------------------------------

Every MIM has its metal-3 bottom plate on VDD, as in ip/ring.spice: both levels of a node and the trip
sit a fixed distance below VDD, so a timing node held against VDD keeps its distance to the trip under
supply ripple. The timing MIMs stand over their columns; each plate reaches a VDD bar over the block's
n-tap strip, which also feeds the clamps' sources on li, and a strap up the middle to the VDD rail.

Every device is a vertical strip of diffusion crossed by a horizontal gate. The starving rows share one
poly band (VBP, VBN) contacted at both ends, with a dummy at each end tied to its rail; sources face the
rail. The PMOS heads are mirrored about their diode (stage 1 left, stage 3 right, stage 2 on both sides):
a linear gradient moves stages 1 and 3 in opposite senses, so the period keeps it only in second order.
In the NMOS row the tails stand in pairs four slots apart, stage 2's at the centre, the diode's four
units two at each end next to the band's pads (their centroid the row's centre), the copy mirrored by
an empty slot. Each stage's switch-block column stands over its pair of tails, so a timing node (tails,
switch drains, clamp, MIM and the next switch's gate) is one metal-1 bar under the block with short
stubs and no track beside another node: the ring loses about 6% of its frequency per fF on each timing
node (ring_alone_row.sp at 350 nA, tt, schematic plus 1 to 3 fF on each). RING's way back to stage 1
runs on metal 4, over fewer of the other nodes' stubs. Each switch's gate pad lies beside its strip;
each clamp's gate is tied to its drain on li.

The other nets reach their devices by a metal-1 stub to a metal-2 track of their net in zone P or zone L;
tracks are ordered so that stubs from above and below never meet, and the head nodes keep a blank track
from every other. A change of sizes in ip/ring.spice is a change of DEVICES (and of ROW_ORDER, COLUMNS
or STARTUP when counts or nets change).
"""
import argparse
import math
import os
import sys

import gdstk


# --------------------------------------------------------------------------------------------------
# Device table: instance, kind, W (um), L (um), nets. MOS nets are (drain, gate, source); the body is the
# rail (VDD for pfet, VSS for nfet). A MIM's nets are (top plate, bottom plate), the schematic's order.
# Equal units written once with m=N in the schematic are N entries here, lettered A, B, ...
def units(prefix, n, kind, w, l, nets):
    return [(f"{prefix}{chr(65 + u)}", kind, w, l, nets) for u in range(n)]


DEVICES = [
    # bias: NMOS diode (4 units) takes IRING + IFLOOR; a 1-unit copy feeds the PMOS diode
    *units("XMND", 4, "nfet", 0.5, 20.0, ("VBN", "VBN", "VSS")),
    ("XMNC", "nfet", 0.5, 20.0, ("VBP", "VBN", "VSS")),
    ("XMPD", "pfet", 2.0, 8.0, ("VBP", "VBP", "VDD")),
    # stage 1 (NAND with ENQ): head 6 units, switch and ENQ's PMOS in parallel, tail 2 units over ENQ's NMOS
    *units("XMH0", 6, "pfet", 2.0, 8.0, ("sp0", "VBP", "VDD")),
    ("XMS0", "pfet", 1.0, 0.5, ("n1", "RING", "sp0")),
    ("XMEP", "pfet", 1.0, 0.5, ("n1", "ENQ", "sp0")),
    *units("XMT0", 2, "nfet", 0.5, 20.0, ("n1", "VBN", "t0")),
    ("XMEN", "nfet", 1.0, 0.15, ("t0", "ENQ", "VSS")),
    ("XMCL0", "pfet", 0.42, 4.0, ("n1", "n1", "VDD")),
    ("XC0", "mim", 1.8, 1.8, ("n1", "VDD")),
    # stage 2: n1 -> n2
    *units("XMH1", 6, "pfet", 2.0, 8.0, ("sp1", "VBP", "VDD")),
    ("XMS1", "pfet", 1.0, 0.5, ("n2", "n1", "sp1")),
    *units("XMT1", 2, "nfet", 0.5, 20.0, ("n2", "VBN", "VSS")),
    ("XMCL1", "pfet", 0.42, 4.0, ("n2", "n2", "VDD")),
    ("XC1", "mim", 1.8, 1.8, ("n2", "VDD")),
    # stage 3: n2 -> RING
    *units("XMH2", 6, "pfet", 2.0, 8.0, ("sp2", "VBP", "VDD")),
    ("XMS2", "pfet", 1.0, 0.5, ("RING", "n2", "sp2")),
    *units("XMT2", 2, "nfet", 0.5, 20.0, ("RING", "VBN", "VSS")),
    ("XMCL2", "pfet", 0.42, 4.0, ("RING", "RING", "VDD")),
    ("XC2", "mim", 1.8, 1.8, ("RING", "VDD")),
    # start-up pull: ramp coupling cap, its discharge (2 units on VBN), the pulls on VBN and VBP
    ("XCSU", "mim", 10.0, 10.0, ("SU", "VDD")),
    *units("XMSD", 2, "nfet", 1.0, 8.0, ("SU", "VBN", "VSS")),
    ("XMKN", "nfet", 1.0, 1.0, ("VDD", "SU", "VBN")),
    ("XMKP", "nfet", 0.42, 4.0, ("VBP", "SU", "VSS")),
]

# Starving rows, left to right, by instance name without its unit letter (each entry one unit; None an
# empty slot). The NMOS tails stand in pairs under their stages' columns, four slots apart; the diode's
# units at both ends, next to the band's pads; the copy mirrored by an empty slot.
ROW_ORDER = {
    "pfet": ["XMH0"] * 6 + ["XMH1"] * 3 + ["XMPD"] + ["XMH1"] * 3 + ["XMH2"] * 6,
    "nfet": ["XMND"] * 2 + [None] + ["XMT0"] * 2 + [None] * 2 + ["XMT1"] * 2 + [None] * 2 + ["XMT2"] * 2
            + ["XMNC"] + ["XMND"] * 2,
}
# Switch block, one column per stage, left to right: (instance, side of its gate pad). Drains at the
# bottom; the clamp's gate is tied to its drain at the pad.
COLUMNS = [[("XMS0", "L"), ("XMEP", "R"), ("XMCL0", "R")],
           [("XMS1", "L"), ("XMCL1", "R")],
           [("XMS2", "L"), ("XMCL2", "R")]]
# Start-up pulls left of the NMOS row, hanging from zone L: (instances, side of the gate pad, net at
# the strip's top); ENQ's NMOS stands on the VSS rail next to the row, under the tails that it opens.
STARTUP = [(["XMKN"], "R", "VBN"), (["XMSDA", "XMSDB"], "L", "SU"), (["XMKP"], "L", "VBP")]
HEAD_NODES = {"sp0", "sp1", "sp2"}
PORTS = ["VBN", "ENQ", "RING", "VBP", "SU", "VDD", "VSS"]
RAILS = ("VDD", "VSS")

# --------------------------------------------------------------------------------------------------
# Layers (libs.tech/klayout/tech/sky130A.map) and the rules used (sky130 periphery rules, um)
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LI, MCON, M1, VIA1 = (93, 44), (94, 20), (67, 20), (67, 44), (68, 20), (68, 44)
M2, VIA2, M3, VIA3, M4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
TEXT = {M1: (68, 5), M2: (69, 5)}
PIN = {M1: (68, 16), M2: (69, 16)}

GRID = 0.005
SD = 0.29        # source/drain length: ad = W * 0.29 as in the schematic
DIFF_SP = 0.27   # difftap.3
CO = 0.17        # licon, mcon
CO_SP = 0.17     # licon spacing
MC_SP = 0.19     # mcon spacing (ct.2)
CO_GATE = 0.055  # licon to gate
PCO_DIFF = 0.25  # poly licon to diffusion: 0.19 (licon.14) with room for the implant
PAD_W = PCO_DIFF + CO + 0.05   # a gate pad beside its strip
POLY_EXT = 0.13  # gate end cap (poly.8)
POLY_SP = 0.21   # poly.2
STRIP_GAP = 0.6  # between the poly of two strips (a pad's stub passes in it)
IMP = 0.125      # nsdm/psdm enclosure of diff and tap
NW_ENC = 0.18    # nwell enclosure of p-diff and n-tap
TAP_H = 0.41     # tap strip: licon + 0.12 each side
TAP_GAP = 0.30   # row diffusion to tap strip
TRACK_W = 0.26   # metal-2 track: via1 0.15 + 0.055 each side
TRACK_PITCH = 0.50
STUB_W = 0.26    # metal-1 stub: via1 0.15 + 0.055 each side
CHAN_MARGIN = 0.60  # diffusion or tap edge to the first track
MIM_SP = 0.84    # capm.2a
MIM_ENC = 0.14   # metal-3 plate around capm (capm.3)
MIM_V3_ENC = 0.20  # capm around via3 (capm.4: 0.14)
LANDING = 1.2 + MIM_ENC + 0.35   # capm to a landing's centre: its metal-3 pad 1.2 from the plate (capm.2b)
STRAP_W = 0.30   # metal-4 strap from a top plate to its landing
VDD_STRAP = 0.80  # metal-3 strap of a VDD plate to the VDD rail


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x0, y0, x1, y1):
        """A port: the pin shape and its text, on the metal that carries the net."""
        self.rect(PIN[layer], x0, y0, x1, y1)
        lay, tt = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=lay, texttype=tt))

    def cuts(self, layer, a0, a1, b0, size, space, vertical=False):
        """As many square cuts as fit in [a0, a1], centred, their other edge at b0; returns their extent."""
        n = int(math.floor((a1 - a0 + space) / (size + space) + 1e-9))
        if n < 1:
            raise ValueError(f"no room for a cut on {layer} in {a0}..{a1}")
        span = n * size + (n - 1) * space
        aa = snap(a0 + (a1 - a0 - span) / 2)
        for i in range(n):
            c = aa + i * (size + space)
            self.rect(layer, *((b0, c, b0 + size, c + size) if vertical else (c, b0, c + size, b0 + size)))
        return aa, aa + span

    def sd_row(self, x0, x1, yl, metal=True):
        """Contact row on a strip's end [x0, x1], licons from yl to yl + 0.17: licon, li and (metal) mcon
        and metal 1. Returns the metal-1 rectangle (or the li one)."""
        la, lb = self.cuts(LICON, x0 + 0.04, x1 - 0.04, yl, CO, CO_SP)
        li = self.rect(LI, la - 0.08, yl, lb + 0.08, yl + CO)
        if not metal:
            return li
        ma, mb = self.cuts(MCON, x0 + 0.06, x1 - 0.06, yl, CO, MC_SP)
        return self.rect(M1, ma - 0.06, yl - 0.03, mb + 0.06, yl + CO + 0.03)

    def poly_col(self, xl, y0, y1, metal=True):
        """Poly contact column at x = xl..xl + 0.17 within [y0, y1] of a poly pad already drawn: npc,
        licon, li and (metal) mcon and metal 1. Returns the li and metal-1 rectangles."""
        la, lb = self.cuts(LICON, y0 + 0.08, y1 - 0.08, xl, CO, CO_SP, vertical=True)
        self.rect(NPC, xl - 0.1, la - 0.1, xl + CO + 0.1, lb + 0.1)
        li = self.rect(LI, xl, la - 0.08, xl + CO, lb + 0.08)
        if not metal:
            return li, None
        ma, mb = self.cuts(MCON, la, lb, xl, CO, MC_SP, vertical=True)
        return li, self.rect(M1, xl - 0.045, ma - 0.06, xl + CO + 0.045, mb + 0.06)

    def via(self, layer, xc, yc, below=None, above=None, pad=0.16):
        """A via with square pads of metal below and above it (0.085 of enclosure for via1)."""
        h = 0.075 if layer == VIA1 else 0.1
        self.rect(layer, xc - h, yc - h, xc + h, yc + h)
        for m in filter(None, (below, above)):
            self.rect(m, xc - pad, yc - pad, xc + pad, yc + pad)


# --------------------------------------------------------------------------------------------------
def assign_slots(items, alone=()):
    """Slots (0 = top) of one zone's tracks. An item is (net, dir, x0, x1): a metal-1 stub that comes into
    the zone from above ("down") or below ("up"), or a landing ("none"). Where a stub from above and one
    from below of other nets overlap in x, the upper one's track lies higher, or the two would meet. Nets
    whose spans do not overlap may share a slot. A net of `alone` (head nodes) stays two slots from any
    net whose span overlaps its own, so no track runs beside it."""
    nets = list(dict.fromkeys(n for n, *_ in items))
    span = {}
    for n, _, x0, x1 in items:
        a, b = span.get(n, (x0, x1))
        span[n] = (min(a, x0), max(b, x1))
    above = {n: set() for n in nets}            # above[a]: nets whose tracks lie below a's
    for a, da, a0, a1 in items:
        for b, db, b0, b1 in items:
            if da == "down" and db == "up" and a != b and a0 < b1 - 1e-6 and b0 < a1 - 1e-6:
                above[a].add(b)
    downs = {n for n, d, *_ in items if d == "down"}
    ups = {n for n, d, *_ in items if d == "up"}
    rank = {n: (0 if n in downs and n not in ups else 2 if n in ups and n not in downs else 1) for n in nets}

    def overlap(a, b, margin):
        return span[a][0] < span[b][1] + margin and span[b][0] < span[a][1] + margin

    slot, left = {}, list(nets)
    while left:
        free = [n for n in left if not any(n in above[m] for m in left if m != n)]
        if not free:
            raise ValueError(f"no track order avoids crossing stubs among {left}")
        pick = min(free, key=lambda n: (rank[n], nets.index(n)))
        left.remove(pick)
        k = max([slot[m] + 1 for m in slot if pick in above[m]] + [0])
        while any((slot[m] == k and overlap(m, pick, 0.3))
                  or (abs(slot[m] - k) < 2 and overlap(m, pick, 2.0) and (m in alone or pick in alone))
                  for m in slot):
            k += 1
        slot[pick] = k
    return slot, span


def table():
    dev = {}
    for name, kind, w, l, nets in DEVICES:
        if name in dev:
            raise ValueError(f"{name} twice in DEVICES")
        dev[name] = dict(name=name, kind=kind, w=w, l=l, nets=nets)
    rows = {}
    for kind, order in ROW_ORDER.items():
        rows[kind] = [n for n in dev if base(n, dev) in order]
        if sorted(base(n, dev) for n in rows[kind]) != sorted(b for b in order if b):
            raise ValueError(f"ROW_ORDER[{kind}] does not hold the row's units {rows[kind]}")
        if len({dev[n]["l"] for n in rows[kind]}) != 1:
            raise ValueError(f"the {kind} row's units have one length (one poly band)")
    placed = rows["pfet"] + rows["nfet"] + [n for c in COLUMNS for n, _ in c] + [n for g, _, _ in STARTUP for n in g]
    placed += ["XMEN"] + [n for n in dev if dev[n]["kind"] == "mim"]
    missing, twice = set(dev) - set(placed), {n for n in placed if placed.count(n) > 1}
    if missing or twice:
        raise ValueError(f"devices not placed: {sorted(missing)}; placed twice: {sorted(twice)}")
    for d in dev.values():
        if d["kind"] == "mim" and (d["nets"][1] != "VDD" or d["nets"][0] in RAILS):
            raise ValueError(f"{d['name']}: only a signal top plate over a VDD bottom plate is drawn")
    return dev


def base(name, dev):
    """An instance's name without its unit letter."""
    return name[:-1] if name[-1].isupper() and name[:-1] + "A" in dev else name


def build(out):
    dev = table()

    def row_units(kind):
        pool = {}
        for n in sorted(dev):
            if base(n, dev) in ROW_ORDER[kind]:
                pool.setdefault(base(n, dev), []).append(dev[n])
        return [pool[b].pop(0) if b else None for b in ROW_ORDER[kind]]

    rows = {k: row_units(k) for k in ROW_ORDER}
    mims = {d["nets"][0]: d for d in dev.values() if d["kind"] == "mim"}

    def draw(n_p, n_l):
        dr = Drawing("ring")
        stubs = []      # (zone, net, dir, x centre, y it starts from); "down" comes from above
        segs = []       # metal 1 drawn outside the zones: (net, x0, y0, x1, y1), checked with the stubs

        def m1(net, x0, y0, x1, y1):
            segs.append((net,) + dr.rect(M1, x0, y0, x1, y1))

        # ---- one band of strips: [(device, bottom net, top net)] or None (an empty slot) ------------
        def band(kind, x, y_lo, strips, pads, pad_metal=True, dummies=False, rail=None):
            """Strips from x with their bottoms at y_lo, one poly band across them, pads ("L", "R") at its
            ends; dummies: an island at each end with its own gate, all tied to `rail`. Returns the
            contacts [(net, "bot"/"top", x centre, metal-1 rect)], the pads [(x centre, metal-1, li)],
            the right end and the contact rows' y."""
            l, wu = next(s for s in strips if s)[0]["l"], next(s for s in strips if s)[0]["w"]
            y_hi = y_lo + 2 * SD + l
            yg0, yg1 = y_lo + SD, y_hi - SD
            bot_yl, top_yl = yg0 - CO_GATE - CO, yg1 + CO_GATE
            contacts, padlist, islands = [], [], []
            if dummies:
                dpad_l = x + 0.05
                x = dpad_l + CO + PCO_DIFF
                islands.append(("dummy", x, wu))
                x += wu + POLY_EXT + POLY_SP
            bx0 = x
            padlist += [x + 0.05] if "L" in pads else []
            x += PAD_W if "L" in pads else POLY_EXT
            for i, s in enumerate(strips):
                if s:
                    islands.append((s, x, s[0]["w"]))
                x += (s[0]["w"] if s else wu) + (DIFF_SP if i < len(strips) - 1 else 0)
            padlist += [x + PCO_DIFF] if "R" in pads else []
            x = bx1 = x + (PAD_W if "R" in pads else POLY_EXT)
            pad_h = l if pad_metal or l < 0.5 else 0.33         # a clamp's tie pad: at the band's foot
            dr.rect(POLY, bx0 + (PAD_W - POLY_EXT if "L" in pads else 0), yg0,
                    bx1 - (PAD_W - POLY_EXT if "R" in pads else 0), yg1)
            for px in padlist:
                dr.rect(POLY, px - 0.05, yg0, px + CO + 0.05, yg0 + pad_h)
                dr.rect(POLY, min(px, bx0 + PAD_W - POLY_EXT), yg0, max(px + CO + 0.05, bx1 - PAD_W + POLY_EXT),
                        yg0 + min(pad_h, l))
            if dummies:
                x += POLY_SP + POLY_EXT
                islands.append(("dummy", x, wu))
                dpad_r = x + wu + PCO_DIFF
                x = dpad_r + CO + 0.05
                dl, dd = islands[0], islands[-1]
                dr.rect(POLY, dpad_l - 0.05, yg0, dl[1] + dl[2] + POLY_EXT, yg1)
                dr.rect(POLY, dd[1] - POLY_EXT, yg0, x, yg1)
            pfet = kind == "pfet"
            for s, xi, w in islands:
                dr.rect(DIFF, xi, y_lo, xi + w, y_hi)
                if s == "dummy":
                    # gate and both ends on one li comb beside the island, the rail-side end on metal to it
                    rail_yl, far_yl = (top_yl, bot_yl) if pfet else (bot_yl, top_yl)
                    contacts.append((rail, "rail", xi + w / 2, dr.sd_row(xi, xi + w, rail_yl)))
                    dr.sd_row(xi, xi + w, far_yl, metal=False)
                    px = dpad_l if xi < bx0 else dpad_r
                    dr.poly_col(px, yg0, yg1, metal=False)
                    dr.rect(LI, px, bot_yl, px + CO, top_yl + CO)
                    for yl in (bot_yl, top_yl):
                        xa, xb = (px, xi + 0.2) if px < xi else (xi + w - 0.2, px + CO)
                        dr.rect(LI, xa, yl, xb, yl + CO)
                    continue
                for side, yl, net in (("bot", bot_yl, s[1]), ("top", top_yl, s[2])):
                    metal = not (net == "VDD" and rail is None and pfet)     # a clamp's source: li only
                    contacts.append((net, side, xi + w / 2, dr.sd_row(xi, xi + w, yl, metal=metal)))
            out_pads = []
            for px in padlist:
                if l < 0.5:                                    # a short gate: widen it at the pad
                    yc = (yg0 + yg1) / 2
                    dr.rect(POLY, px - 0.05, yc - 0.165, px + CO + 0.05, yc + 0.165)
                    li, pm = dr.poly_col(px, yc - 0.165, yc + 0.165, metal=pad_metal)
                else:
                    li, pm = dr.poly_col(px, yg0, yg0 + pad_h, metal=pad_metal)
                out_pads.append((px + CO / 2, pm, li))
            x0i, x1i = islands[0][1], islands[-1][1] + islands[-1][2]
            imp = PSDM if pfet else NSDM
            lo = y_lo - (TAP_GAP / 2 if rail == "VSS" else IMP)
            hi = y_hi + (TAP_GAP / 2 if rail == "VDD" else IMP)
            dr.rect(imp, x0i - IMP, lo, x1i + IMP, hi)
            return contacts, out_pads, x, (bot_yl, top_yl), islands

        def width(strips, pads, dummies=False):
            wu = next(s for s in strips if s)[0]["w"]
            w = sum(s[0]["w"] if s else wu for s in strips) + DIFF_SP * (len(strips) - 1)
            w += sum(PAD_W if p in pads else POLY_EXT for p in "LR")
            if dummies:
                w += 2 * (0.05 + CO + PCO_DIFF + wu + POLY_EXT + POLY_SP)
            return w

        def to(y_from, y_to, xc, net):     # a vertical metal-1 stub
            m1(net, xc - STUB_W / 2, min(y_from, y_to), xc + STUB_W / 2, max(y_from, y_to))

        def ymid(r):
            return (r[1] + r[3]) / 2

        def oriented(d):                    # (device, bottom net, top net): sources face the rails
            drain, _, source = d["nets"]
            return (d, drain, source) if d["kind"] == "pfet" or drain in RAILS else (d, source, drain)

        # ---- x plan, left to right: start-up MIM, start-up pulls, ENQ's NMOS, p-tap, NMOS row, p-tap
        csu = mims["SU"]
        csu_x0 = VDD_STRAP + MIM_ENC
        x = csu_x0 + csu["w"] + MIM_ENC + 0.9          # the start-up MIM's plate reaches the first pull
        su_x = []
        for names, side, _ in STARTUP:
            su_x.append(x)
            x += width([(dev[n],) for n in names], side) + STRIP_GAP
        xen_x = x
        x += width([(dev["XMEN"],)], "L") + 0.5
        ltap_x = x
        n_x0 = x + TAP_H + TAP_GAP
        nrow = [oriented(d) if d else None for d in rows["nfet"]]
        n_w = width(nrow, "LR", dummies=True)
        rtap_x = n_x0 + n_w + TAP_GAP
        xc = n_x0 + n_w / 2
        p_w = width([(d,) for d in rows["pfet"]], "LR", dummies=True)
        p_x0 = snap(xc - p_w / 2)

        # ---- y plan
        n_y0 = TAP_H + TAP_GAP
        n_y1 = n_y0 + 2 * SD + rows["nfet"][0]["l"]
        y_r = n_y1 + 0.4                                # RING's loop back (metal 4); VBP right of the block
        y_b = y_r + 0.7                                 # the nodes' metal-1 bars under the block
        sb_y0 = y_b + 0.45                              # switch block: the strips' bottoms
        y_e = sb_y0 + 2 * SD + max(dev[n]["l"] for col in COLUMNS for n, _ in col
                                   if dev[n]["nets"][1] != dev[n]["nets"][0]) + 0.45   # ENQ in the block
        cl_h = 2 * SD + max(dev[n]["l"] for col in COLUMNS for n, _ in col)
        ntap_y0 = sb_y0 + cl_h + TAP_GAP
        sb_y1 = ntap_y0 + TAP_H
        zl_lo = n_y1 + 0.4                              # zone L, left of the block
        zl_hi = zl_lo + (n_l - 1) * TRACK_PITCH
        zp_lo = max(sb_y1, zl_hi) + CHAN_MARGIN
        zp_hi = zp_lo + (n_p - 1) * TRACK_PITCH
        p_y0 = zp_hi + CHAN_MARGIN
        p_y1 = p_y0 + 2 * SD + rows["pfet"][0]["l"]
        tap_p_y0 = p_y1 + TAP_GAP
        rail_y = {"VSS": TAP_H / 2, "VDD": tap_p_y0 + TAP_H / 2}

        # ---- PMOS row: drains down into zone P, sources up to the VDD rail; VBP down at both ends
        pc, ppads, p_x1, _, _ = band("pfet", p_x0, p_y0, [oriented(d) for d in rows["pfet"]], "LR",
                                     dummies=True, rail="VDD")
        for net, side, xcn, r in pc:
            if net == "VDD":
                to(ymid(r), rail_y["VDD"], xcn, net)
            else:
                stubs.append(("P", net, "down", xcn, ymid(r)))
        for xp, r, _ in ppads:
            stubs.append(("P", "VBP", "down", xp, r[1] + 0.15))
        stubs.append(("L", "VBP", "down", ppads[0][0], ppads[0][1][1] + 0.15))   # to the start-up pull
        to(ppads[1][1][1] + 0.15, y_r, ppads[1][0], "VBP")                          # to the NMOS copy
        dr.via(VIA1, ppads[1][0], y_r, M1, M2)

        # ---- NMOS row: drains up, sources down to the VSS rail (stage 1's onto t0); the diode's units at
        # both ends are tied to the band's pads at their drains; the copy's drain goes to VBP on the right
        nc, npads, n_x1, (_, n_top), nisl = band("nfet", n_x0, n_y0, nrow, "LR", dummies=True, rail="VSS")
        t0_bar, tails = [], {}
        for net, side, xcn, r in nc:
            if net == "VSS":
                to(ymid(r), rail_y["VSS"], xcn, net)
            elif net == "t0":
                t0_bar.append(r)
            elif net == "VBN":
                near = min(npads, key=lambda p: abs(p[0] - xcn))
                m1("VBN", min(xcn, near[0]) - 0.13, r[1], max(xcn, near[0]) + 0.13, r[3])
                m1("VBN", near[0] - 0.13, near[1][3] - 0.3, near[0] + 0.13, r[3])
            elif net == "VBP":
                to(ymid(r), y_r, xcn, net)
                dr.via(VIA1, xcn, y_r, M1, M2)
                dr.rect(M2, xcn - 0.13, y_r - 0.13, ppads[1][0] + 0.13, y_r + 0.13)
            else:
                tails.setdefault(net, []).append((xcn, ymid(r)))
        x_vbn = ltap_x - 0.3                            # VBN leaves the row at its top left, over the p-tap
        m1("VBN", x_vbn - 0.13, n_top - 0.03, npads[0][0] + 0.13, n_top + CO + 0.03)
        stubs.append(("L", "VBN", "up", x_vbn, n_top + 0.1))
        for tx in (ltap_x, rtap_x):                     # p-taps beside the row (LU.2), on the VSS rail
            dr.rect(TAP, tx, 0, tx + TAP_H, n_y1)
            dr.rect(PSDM, tx - IMP, 0, tx + TAP_H + IMP, n_y1 + IMP)
            dr.cuts(LICON, n_y0, n_y1 - 0.1, tx + 0.12, CO, CO_SP, vertical=True)
            dr.rect(LI, tx + 0.12, 0.12, tx + 0.12 + CO, n_y1 - 0.05)

        # ---- ENQ's NMOS on the VSS rail left of the row; metal 2 over the p-tap and dummy to the tails
        ec, epads, _, _, _ = band("nfet", xen_x, n_y0, [(dev["XMEN"], "VSS", "t0")], "L", rail="VSS")
        (_, _, xv, rv), (_, _, xt, rt) = ec
        to(ymid(rv), rail_y["VSS"], xv, "VSS")
        t_top = (xt, ymid(rt) + 0.02)
        stubs.append(("L", "ENQ", "up", epads[0][0], epads[0][1][3] - 0.15))
        bar = (min(r[0] for r in t0_bar), t0_bar[0][1], max(r[2] for r in t0_bar), t0_bar[0][3])
        m1("t0", *bar)
        vb = (bar[0] + 0.2, ymid(bar))
        for vx, vy in (vb, t_top):
            dr.via(VIA1, vx, vy, M1, M2)
        dr.rect(M2, t_top[0] - 0.13, vb[1] - 0.15, vb[0] + 0.13, vb[1] + 0.15)
        dr.rect(M2, t_top[0] - 0.13, vb[1] - 0.15, t_top[0] + 0.13, t_top[1] + 0.15)

        # ---- start-up pulls hanging from zone L: tops up, VSS down to the rail, XMKN's VDD onto the plate
        vdd_arm = []
        for (names, side, top), x in zip(STARTUP, su_x):
            ds = [oriented(dev[n]) for n in names]
            if ds[0][2] != top:
                raise ValueError(f"{names}: {ds[0][2]} at the top, not {top}")
            sc, spads, _, _, _ = band("nfet", x, n_y1 - (2 * SD + ds[0][0]["l"]), ds, side)
            for net, pos, xcn, r in sc:
                if net == "VSS":
                    to(ymid(r), rail_y["VSS"], xcn, net)
                elif net == "VDD":
                    vdd_arm.append((xcn, ymid(r)))
                else:
                    stubs.append(("L", net, "up", xcn, ymid(r)))
            for xp, r, _ in spads:
                stubs.append(("L", ds[0][0]["nets"][1], "up", xp, r[3] - 0.15))

        # ---- switch block: per stage a column over its tails; drains at the bottom onto the node's bar
        def col_strips(col):
            out, x, prev = [], 0.0, None
            for name, side in col:
                d = dev[name]
                if prev is not None:
                    gap = 0.4 if (prev == "R" and side == "L") else POLY_SP
                    x += gap + (0 if prev == "R" else POLY_EXT) + (0 if side == "L" else POLY_EXT)
                x0 = x + (PAD_W if side == "L" else POLY_EXT)
                out.append((d, side, x, x0))
                x = x0 + d["w"] + (PAD_W if side == "R" else 0)
                prev = side
            return out, x

        layout = [col_strips(c) for c in COLUMNS]
        tail_x = [sum(x for x, _ in tails[c[0][0] and dev[c[0][0]]["nets"][0]]) / 2 for c in COLUMNS]
        col_x = [0.0] * len(COLUMNS)
        for k in reversed(range(len(COLUMNS))):
            strips, w = layout[k]
            drains = [x0 + d["w"] / 2 for d, _, _, x0 in strips]
            col_x[k] = tail_x[k] - sum(drains) / len(drains)
            if k + 1 < len(COLUMNS):
                col_x[k] = min(col_x[k], col_x[k + 1] - 0.4 - w)
        col_x = [snap(v) for v in col_x]
        sw_x0, sw_x1 = col_x[0], col_x[-1] + layout[-1][1]
        nodes = {}          # net -> x of every metal-1 that meets its bar (drains, tails, gate pads)
        pads_up = {}
        for k, (strips, _) in enumerate(layout):
            for d, side, xs, x0 in strips:
                drain, gate, source = d["nets"]
                clamp = gate == drain
                sc, spads, _, (bot_yl, top_yl), _ = band("pfet", col_x[k] + xs, sb_y0, [(d, drain, source)],
                                                        side, pad_metal=not clamp)
                for net, pos, xcn, r in sc:
                    if pos == "bot":
                        to(ymid(r), y_b, xcn, net)
                        nodes.setdefault(net, []).append(xcn)
                    elif net == "VDD":              # a clamp's source: li up to the n-tap strip
                        dr.rect(LI, xcn - 0.13, top_yl, xcn + 0.13, ntap_y0 + 0.12 + CO)
                    else:
                        stubs.append(("P", net, "up", xcn, ymid(r)))
                xp, pm, li = spads[0]
                if clamp:                           # gate to drain on li
                    xd = col_x[k] + x0 + d["w"] / 2
                    dr.rect(LI, min(xp, xd) - CO / 2, bot_yl, max(xp, xd) + CO / 2, bot_yl + CO)
                    dr.rect(LI, xp - CO / 2, bot_yl, xp + CO / 2, li[3])
                elif gate == "ENQ":
                    pads_up[gate] = (xp, pm)
                elif gate in nodes or k > 0:
                    to(pm[1] + 0.15, y_b, xp, gate)
                    nodes.setdefault(gate, []).append(xp)
                else:                               # the first column's gate: RING, looped back on metal 4
                    to(pm[1] + 0.15, y_r, xp, gate)
                    nodes.setdefault("RING_m4", []).append(xp)
        for net, xs in tails.items():
            for xt, yt in xs:
                to(yt, y_b, xt, net)
                nodes.setdefault(net, []).append(xt)
        xr = min(t for t, _ in tails["RING"])
        for xv in (xr, nodes["RING_m4"][0]):
            stack(dr, xv, y_r)
        dr.rect(M4, nodes["RING_m4"][0], y_r - STRAP_W / 2, xr, y_r + STRAP_W / 2)
        # ENQ on metal 2 over the switches, from the left of the block
        (xe, pm), xel = pads_up["ENQ"], sw_x0 - 1.0
        to(pm[3] - 0.15, y_e, xe, "ENQ")
        for xv in (xe, xel):
            dr.via(VIA1, xv, y_e, M1, M2)
        dr.rect(M2, xel - 0.13, y_e - 0.13, xe + 0.13, y_e + 0.13)
        stubs.append(("L", "ENQ", "down", xel, y_e))
        # the block's n-tap strip (li; the head stubs cross it on metal 1), fed from the MIMs' plate
        # through a via stack at each end
        ntx0, ntx1 = sw_x0 - 0.6, sw_x1 + 0.6
        dr.rect(TAP, ntx0, ntap_y0, ntx1, ntap_y0 + TAP_H)
        dr.rect(NSDM, ntx0 - IMP, ntap_y0 - TAP_GAP / 2, ntx1 + IMP, ntap_y0 + TAP_H + IMP)
        dr.rect(PSDM, sw_x0 - IMP, sb_y0 - IMP, sw_x1 + IMP, ntap_y0 - TAP_GAP / 2)
        dr.cuts(LICON, ntx0 + 0.1, ntx1 - 0.1, ntap_y0 + 0.12, CO, CO_SP)
        dr.rect(LI, ntx0, ntap_y0 + 0.12, ntx1, ntap_y0 + 0.12 + CO)
        ym = ntap_y0 + 0.12 + CO / 2
        for xv in (ntx0 + 0.2, ntx1 - 0.2):
            dr.rect(MCON, xv - CO / 2, ym - CO / 2, xv + CO / 2, ym + CO / 2)
            segs.append(("VDD",) + dr.rect(M1, xv - 0.16, ym - 0.16, xv + 0.16, ym + 0.16))
            dr.via(VIA1, xv, ym, None, M2)
            dr.via(VIA2, xv, ym + 0.05)
            dr.rect(M2, xv - 0.2, ym - 0.16, xv + 0.2, ym + 0.25)
        dr.rect(NWELL, ntx0 - NW_ENC - 0.3, sb_y0 - NW_ENC, ntx1 + NW_ENC + 0.3, p_y0)

        # ---- timing MIMs over their columns, VDD plate strapped to the rail; each top plate lands on
        # its node's bar through a via stack
        cap_y0 = y_b + LANDING
        xs = []
        for k, net in enumerate(("n1", "n2", "RING")):
            strips, w = layout[k]
            want = col_x[k] + w / 2 - mims[net]["w"] / 2
            xs.append(snap(max(want, xs[-1] + mims["n1"]["w"] + MIM_SP) if xs else want))
        for net, cx in zip(("n1", "n2", "RING"), xs):
            draw_cap(dr, mims[net], cx, cap_y0)
            xl = snap(cx + mims[net]["w"] / 2)
            nodes[net].append(xl - 0.3)
            land(dr, xl, y_b, cap_y0 + 0.4, on_bar=True)
            if net == "RING" and abs(xl - xr) < 1.0:        # its loop's via stack next to it: one metal 3
                dr.rect(M3, min(xl, xr) - 0.3, y_r - 0.3, max(xl, xr) + 0.3, y_b + 0.3)
        for net in ("n1", "n2", "RING"):
            segs.append((net,) + dr.rect(M1, min(nodes[net]) - 0.13, y_b - 0.16, max(nodes[net]) + 0.13,
                                          y_b + 0.16))
        dr.label(M1, "RING", max(nodes["RING"]) - 0.47, y_b - 0.16, max(nodes["RING"]) + 0.13, y_b + 0.16)
        # each plate only around its cap (a wider sheet adds the top plate's fringe to its node), an arm
        # up to a VDD bar over the block's n-tap strip
        for net, cx in zip(("n1", "n2", "RING"), xs):
            w, l = mims[net]["w"], mims[net]["l"]
            dr.rect(M3, cx - MIM_ENC, cap_y0 - MIM_ENC, cx + w + MIM_ENC, cap_y0 + l + MIM_ENC)
            dr.rect(M3, cx + w / 2 - 0.3, cap_y0 + l, cx + w / 2 + 0.3, ntap_y0 - 0.1)
        dr.rect(M3, ntx0, ntap_y0 - 0.2, ntx1, sb_y1 + 0.1)
        dr.rect(M3, xc - VDD_STRAP / 2, sb_y1 - 0.1, xc + VDD_STRAP / 2, tap_p_y0 + TAP_H)
        to_rail(dr, xc - VDD_STRAP / 2, xc + VDD_STRAP / 2, tap_p_y0)

        # ---- start-up MIM left of the pulls, its plate strapped up the left edge to the VDD rail; an arm
        # of the plate over XMKN's VDD contact
        csu_y1 = zl_lo - LANDING
        csu_y0 = csu_y1 - csu["l"]
        draw_cap(dr, csu, csu_x0, csu_y0)
        dr.rect(M3, 0.0, csu_y0 - MIM_ENC, csu_x0 + csu["w"] + MIM_ENC, csu_y1 + MIM_ENC)
        dr.rect(M3, 0.0, csu_y1, VDD_STRAP, tap_p_y0 + TAP_H)
        to_rail(dr, 0.0, VDD_STRAP, tap_p_y0)
        for xv, yv in vdd_arm:
            dr.rect(M3, csu_x0 + csu["w"], yv - 0.3, xv + 0.5, yv + 0.3)
            dr.via(VIA1, xv, yv, M1, M2)
            dr.via(VIA2, xv + 0.3, yv)
            dr.rect(M2, xv - 0.16, yv - 0.2, xv + 0.45, yv + 0.2)

        # ---- tracks: slots in each zone, stubs, vias, the start-up MIM's landing
        csu_land = snap(csu_x0 + csu["w"] / 2)
        zones = {"P": zp_hi, "L": zl_hi}
        half = STUB_W / 2 + 0.07
        ytrack, spans, used, report = {}, {}, {}, {}
        for zone, hi in zones.items():
            items = [(n, dirn, x - half, x + half) for z, n, dirn, x, _ in stubs if z == zone]
            if zone == "L":
                items.append(("SU", "none", csu_land - 0.5, csu_land + 0.5))
            slot, span = assign_slots(items, alone=HEAD_NODES)
            used[zone] = max(slot.values()) + 1
            for net, k in slot.items():
                ytrack[(zone, net)] = snap(hi - k * TRACK_PITCH)
                spans[(zone, net)] = span[net]
            report[zone] = " ".join(f"{n}:{k}" for n, k in sorted(slot.items(), key=lambda kv: kv[1]))
        if spans[("L", "VBN")][1] > sw_x0 - 0.3 or max(s[1] for (z, _), s in spans.items() if z == "L") > sw_x0:
            raise ValueError("zone L reaches under the switch block")
        vias = []
        for zone, net, dirn, xcn, y in stubs:
            yt = ytrack[(zone, net)]
            r = dr.rect(M1, xcn - STUB_W / 2, min(y, yt - 0.16), xcn + STUB_W / 2, max(y, yt + 0.16))
            for o in segs:                  # a stub of the same net close by: one piece of metal
                if o[0] == net and abs((o[1] + o[3]) / 2 - xcn) < STUB_W + 0.14 - 1e-6:
                    ya, yb = max(r[1], o[2]), min(r[3], o[4])
                    if yb > ya:
                        dr.rect(M1, min(r[0], o[1]), ya, max(r[2], o[3]), yb)
            if not any(v[0] == yt and abs(v[1] - xcn) < 0.32 for v in vias):
                dr.rect(VIA1, xcn - 0.075, yt - 0.075, xcn + 0.075, yt + 0.075)
                vias.append((yt, xcn))
            segs.append((net,) + r)
        for i, a in enumerate(segs):
            for b in segs[i + 1:]:
                g = 0.14 - 1e-6
                if a[0] != b[0] and a[1] < b[3] + g and b[1] < a[3] + g and a[2] < b[4] + g and b[2] < a[4] + g:
                    raise ValueError(f"metal 1 of {a[0]} and {b[0]} meet near x = {a[1]:.2f}, y = {a[2]:.2f}")
        for (zone, net), (x0, x1) in spans.items():
            yt = ytrack[(zone, net)]
            dr.rect(M2, x0, yt - TRACK_W / 2, x1, yt + TRACK_W / 2)
            if net in PORTS:
                dr.label(M2, net, x0, yt - TRACK_W / 2, x0 + 0.6, yt + TRACK_W / 2)
        land(dr, csu_land, ytrack[("L", "SU")], csu_y1 - 0.4)

        # ---- rails over the tap strips across the whole width; n-well over the PMOS row and its tap
        x_l, x_r = min(0.0, p_x0), max(p_x1, rtap_x + TAP_H)
        for ty0, imp, net in ((0.0, PSDM, "VSS"), (tap_p_y0, NSDM, "VDD")):
            ty1 = ty0 + TAP_H
            dr.rect(TAP, x_l, ty0, x_r, ty1)
            dr.rect(imp, x_l - IMP, ty0 - (IMP if net == "VSS" else TAP_GAP / 2), x_r + IMP,
                    ty1 + (TAP_GAP / 2 if net == "VSS" else IMP))
            dr.cuts(LICON, x_l + 0.1, x_r - 0.1, ty0 + 0.12, CO, CO_SP)
            dr.rect(LI, x_l, ty0 + 0.12, x_r, ty0 + 0.12 + CO)
            dr.cuts(MCON, x_l + 0.1, x_r - 0.1, ty0 + 0.12, CO, MC_SP)
            dr.rect(M1, x_l, ty0, x_r, ty1)
            dr.label(M1, net, x_l + 2.0, ty0, x_l + 3.0, ty1)
        dr.rect(NWELL, x_l - NW_ENC - IMP, p_y0 - NW_ENC, x_r + NW_ENC + IMP, tap_p_y0 + TAP_H + NW_ENC)
        return dr, used, report

    dr, used, report = draw(12, 12)            # the slots depend on x only: draw again with their count
    dr, used2, report = draw(used["P"], used["L"])
    if used2 != used:
        raise ValueError(f"slot counts moved: {used} -> {used2}")

    lib = gdstk.Library("loutick_ring", unit=1e-6, precision=1e-9)
    lib.add(dr.cell)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
    bb = dr.cell.bounding_box()
    w, h = bb[1][0] - bb[0][0], bb[1][1] - bb[0][1]
    print(f"ring: {len(DEVICES)} devices, {w:.2f} x {h:.2f} um = {w * h:.0f} um2 -> {out}")
    print("\n".join(f"  zone {z} tracks (slot 0 at the top): {report[z]}" for z in ("P", "L")))


def stack(dr, x, y):
    """Via1, via2 and via3 stacked on a metal-1 stub, for a metal-4 wire; metal-3 pad 0.6 um square."""
    dr.via(VIA1, x, y, M1, M2)
    dr.via(VIA2, x, y, None, None)
    dr.rect(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    dr.rect(M3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    dr.via(VIA3, x, y, None, M4, pad=0.2)


def land(dr, xl, y_track, y_cap, on_bar=False):
    """A MIM's top plate down (or up) to its net's metal: metal-4 strap from inside the plate, via3, a
    metal-3 pad 1.2 um clear of the plate (capm.2b), via2 onto a metal-2 pad (on_bar: and via1 beside it
    onto a metal-1 bar)."""
    dr.rect(M4, xl - STRAP_W / 2, min(y_cap, y_track), xl + STRAP_W / 2, max(y_cap, y_track))
    dr.rect(M4, xl - 0.2, y_track - 0.2, xl + 0.2, y_track + 0.2)
    dr.rect(M3, xl - 0.3, y_track - 0.3, xl + 0.3, y_track + 0.3)
    dr.via(VIA3, xl, y_track)
    dr.via(VIA2, xl, y_track)
    if not on_bar:                      # onto a metal-2 track
        dr.rect(M2, xl - 0.2, y_track - 0.15, xl + 0.2, y_track + 0.15)
        return
    dr.rect(M2, xl - 0.46, y_track - 0.15, xl + 0.2, y_track + 0.15)
    dr.via(VIA1, xl - 0.3, y_track)


def draw_cap(dr, d, cx0, cy0):
    """One MIM: capm, via3 array, metal-4 top plate; the caller draws the metal-3 plate around it."""
    w, l = d["w"], d["l"]
    dr.rect(CAPM, cx0, cy0, cx0 + w, cy0 + l)
    ya, yz = cy0 + MIM_V3_ENC, cy0 + l - MIM_V3_ENC
    nj = int(math.floor((yz - ya + 0.2) / 0.4 + 1e-9))
    y_first = snap(ya + (yz - ya - (nj * 0.4 - 0.2)) / 2)
    for j in range(nj):
        dr.cuts(VIA3, cx0 + MIM_V3_ENC, cx0 + w - MIM_V3_ENC, y_first + j * 0.4, 0.2, 0.2)
    dr.rect(M4, cx0 + MIM_V3_ENC - 0.065, cy0 + MIM_V3_ENC - 0.065, cx0 + w - MIM_V3_ENC + 0.065, cy0 + l - MIM_V3_ENC + 0.065)


def to_rail(dr, x0, x1, tap_y0):
    """Vias from a metal-3 strap over the VDD rail down to the rail's metal 1."""
    dr.rect(M2, x0, tap_y0, x1, tap_y0 + TAP_H)
    xv = x0 + 0.2
    while xv + 0.4 < x1 + 1e-6:
        dr.via(VIA2, xv, tap_y0 + TAP_H / 2)
        dr.via(VIA1, xv + 0.2, tap_y0 + TAP_H / 2)
        xv += 0.5


def check(spice):
    """Differences between DEVICES and the subcircuit `ring` of a schematic, one line each ([] if none).
    An instance with m=N stands for N units, lettered A, B, ... as in DEVICES."""
    kinds = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet",
             "sky130_fd_pr__cap_mim_m3_1": "mim"}
    found, inside = {}, False
    with open(spice) as f:
        for line in f:
            t = line.split(";")[0].split()
            if not t or t[0].startswith("*"):
                continue
            if t[0].lower() == ".subckt":
                inside = t[1] == "ring"
            elif t[0].lower() == ".ends":
                inside = False
            elif inside and t[0][0] in "Xx":
                i = next(k for k, w in enumerate(t) if k > 0 and "=" not in w and w.startswith("sky130"))
                par = dict(w.split("=", 1) for w in t[i + 1:] if "=" in w)
                nets = tuple(t[1:4]) if kinds.get(t[i]) in ("nfet", "pfet") else tuple(t[1:i])
                entry = (kinds.get(t[i], t[i]), float(par["W"]), float(par["L"]), nets)
                m = int(par.get("m", 1))
                for u in range(m):
                    found[t[0] + (chr(65 + u) if m > 1 else "")] = entry
            elif inside and t[0][0] in "CcRr":
                found[t[0]] = ("ideal", 0.0, 0.0, ())
    ours = {name: (kind, w, l, tuple(nets)) for name, kind, w, l, nets in DEVICES}
    out = []
    for name in sorted(set(found) | set(ours)):
        a, b = found.get(name), ours.get(name)
        if a != b:
            out.append(f"{name}: schematic {a}, layout table {b}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/ring/ring.gds")
    ap.add_argument("--check", metavar="SPICE", help="compare DEVICES with this schematic, draw nothing")
    args = ap.parse_args(argv)
    if args.check:
        diffs = check(args.check)
        print("\n".join(diffs) if diffs else f"DEVICES agree with {args.check}")
        return 1 if diffs else 0
    build(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
