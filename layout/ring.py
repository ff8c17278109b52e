"""ring: the layout of ip/ring.spice (subcircuit `ring`), drawn with gdstk. Writes build/ring/ring.gds.

    python3 layout/ring.py [--out build/ring/ring.gds]
    python3 layout/ring.py --check ip/ring.spice      # DEVICES against the schematic, draws nothing

Floorplan (y up):

    VDD rail over the n-tap strip ---------------------------------------------------------------------
    PMOS row: dummy | stage 1 heads | stage 2 | PMOS diode | stage 2 | stage 3 heads | dummy
      zone P: metal-2 tracks of the head drains (sp0..sp2) and VBP
                        PMOS switches (n-well)            }
      zone L:           n1, n2, RING, ENQ                 } the switch block, under the rows' centre
                        NMOS switches                     }
                        timing MIMs (VDD plate), a shelf  }
      zone N: metal-2 tracks of the tail drains (sn0..sn2), VBN, VBP, SU, VDD
    NMOS row: dummy | stage 1 tails | stage 2 | copy, diode, SU discharge | stage 2 | stage 3 | dummy
    (the start-up MIM, VDD plate, left of the NMOS row; the start-up pulls right of it)
    VSS rail over the p-tap strip (VSS is the only substrate tie) -------------------------------------
    (metal 3, VDD: a strap up the left edge from the start-up MIM's sheet to the VDD rail, and a bar
    from it to the timing MIMs' shelf)

Every MIM has its metal-3 bottom plate on VDD, as in ip/ring.spice: both trips of a stage sit a fixed
distance below VDD, so a timing node held against VDD keeps its distance to the trip under supply
ripple. The switch block has no terminal on VSS: one would need its own way down past zone N and the
NMOS row to the VSS rail, and the script refuses it.

Starving devices (gate on VBP or VBN) stand with their width along the row, so one poly band carries the
bias gate of a whole row, contacted at both ends; sources face the rail, drains face the channel;
dummies at both ends have their own gate, tied with source and drain to the rail. Each stage's units
sit together and the stages mirror each other about the diode at the row's centre (stage 1 left,
stage 3 right, stage 2 split on both sides of the diode): a linear gradient moves stages 1 and 3 in
opposite senses, so the period (the sum of the stage delays) and the mean head-to-diode ratio keep it
only in second order, while each stage's supply node stays short. An interleaved row with the
switches beside the rows, the first drawing, put 11 to 16 fF on sp and 6 to 9 fF on sn (extracted),
and at tt the ring fell into a small-swing mode that the Schmitt did not follow. The switch block sits
under the centre so that sp, sn and the timing nodes (n1, n2, RING) stay short: at tt the ring loses
about 5% of its frequency per fF on each timing node (benches/ring_alone_row.sp at 250 nA, schematic
without wire estimates: -5.3% for 1 fF more on each, -14.4% for 3 fF).

Every connection is a metal-1 stub from a contact to a metal-2 track of its net in the zone next to
it; tracks are assigned so that stubs from above and below never meet, and no track runs beside a
timing or supply node. A change of sizes in ip/ring.spice is a change of DEVICES (and of ROW_ORDER,
SWITCH_COLUMNS or STARTUP_STACKS when counts or nets change).
"""
import argparse
import math
import os
import sys

import gdstk

# --------------------------------------------------------------------------------------------------
# Device table: instance, kind, W (um), L (um), nets. MOS nets are (drain, gate, source); the body is the
# rail (VDD for pfet, VSS for nfet). A MIM's nets are (top plate, bottom plate), the schematic's order.
def units(prefix, letters, kind, w, l, nets):
    return [(f"{prefix}{u}", kind, w, l, nets) for u in letters]


DEVICES = [
    # bias: NMOS diode (4 units) takes IRING + IFLOOR; a 1-unit copy feeds the PMOS diode (1 unit)
    *units("XMND", "ABCD", "nfet", 1.0, 8.0, ("VBN", "VBN", "VSS")),
    ("XMNC", "nfet", 1.0, 8.0, ("VBP", "VBN", "VSS")),
    ("XMPD", "pfet", 2.0, 8.0, ("VBP", "VBP", "VDD")),
    # stage 1 (NAND with ENQ): head 6 units, parallel PMOS switches, series NMOS switches, tail 2 units
    *units("XMH0", "ABCDEF", "pfet", 2.0, 8.0, ("sp0", "VBP", "VDD")),
    ("XMPA0", "pfet", 0.42, 0.15, ("n1", "RING", "sp0")),
    ("XMPE0", "pfet", 0.42, 0.15, ("n1", "ENQ", "sp0")),
    ("XMNA0", "nfet", 0.42, 0.15, ("n1", "RING", "sx0")),
    ("XMNE0", "nfet", 0.42, 0.15, ("sx0", "ENQ", "sn0")),
    *units("XMT0", "AB", "nfet", 1.0, 8.0, ("sn0", "VBN", "VSS")),
    # stage 2: starved inverter n1 -> n2
    *units("XMH1", "ABCDEF", "pfet", 2.0, 8.0, ("sp1", "VBP", "VDD")),
    ("XMP1", "pfet", 0.42, 0.15, ("n2", "n1", "sp1")),
    ("XMN1", "nfet", 0.42, 0.15, ("n2", "n1", "sn1")),
    *units("XMT1", "AB", "nfet", 1.0, 8.0, ("sn1", "VBN", "VSS")),
    # stage 3: starved inverter n2 -> RING
    *units("XMH2", "ABCDEF", "pfet", 2.0, 8.0, ("sp2", "VBP", "VDD")),
    ("XMP2", "pfet", 0.42, 0.15, ("RING", "n2", "sp2")),
    ("XMN2", "nfet", 0.42, 0.15, ("RING", "n2", "sn2")),
    *units("XMT2", "AB", "nfet", 1.0, 8.0, ("sn2", "VBN", "VSS")),
    # timing capacitors, one per stage output
    ("XC1", "mim", 3.0, 3.0, ("n1", "VDD")),
    ("XC2", "mim", 3.0, 3.0, ("n2", "VDD")),
    ("XC3", "mim", 3.0, 3.0, ("RING", "VDD")),
    # start-up pull: ramp coupling cap, its discharge (2 diode units, in the NMOS row), the pulls
    ("XCSU", "mim", 10.0, 10.0, ("SU", "VDD")),
    *units("XMSD", "AB", "nfet", 1.0, 8.0, ("SU", "VBN", "VSS")),
    ("XMKN", "nfet", 1.0, 1.0, ("VDD", "SU", "VBN")),
    ("XMKP", "nfet", 0.42, 4.0, ("VBP", "SU", "VSS")),
]

# Rows, left to right, by drain net (each entry one unit; every unit of that drain net in DEVICES once).
ROW_ORDER = {
    "pfet": ["sp0"] * 6 + ["sp1"] * 3 + ["VBP"] + ["sp1"] * 3 + ["sp2"] * 6,
    "nfet": ["sn0"] * 2 + ["sn1"] + ["VBN"] * 2 + ["SU"] + ["VBP"] + ["SU"] + ["VBN"] * 2 + ["sn1"] + ["sn2"] * 2,
}
# Switch block under the rows' centre, in columns left to right: PMOS stacks over NMOS stacks. A stack
# is one diffusion, [net, device, net, device, net]; an inner net used nowhere else gets no contact. In
# a column the NMOS stack is shifted so that its first gate stands under the PMOS gate of the same net:
# an inverter's drains and gate then meet the same tracks.
SWITCH_COLUMNS = [
    ([["sp0", "XMPA0", "n1"], ["n1", "XMPE0", "sp0"]], [["n1", "XMNA0", "sx0", "XMNE0", "sn0"]]),
    ([["sp1", "XMP1", "n2"]], [["sn1", "XMN1", "n2"]]),
    ([["sp2", "XMP2", "RING"]], [["sn2", "XMN2", "RING"]]),
]
SWITCH_STACKS = {"pfet": [st for p, _ in SWITCH_COLUMNS for st in p],
                 "nfet": [st for _, n in SWITCH_COLUMNS for st in n]}
# Start-up pulls: NMOS stacks in the NMOS row's band, right of the row
STARTUP_STACKS = [["VBN", "XMKN", "VDD"], ["VBP", "XMKP", "VSS"]]
# Timing nodes keep a blank track from each other and from supply nodes (coupling between them slows
# the ring twice over); supply nodes keep one from every track: a switch shares their charge with its
# output at each turn-on, which brings supply pushing back.
TIMING_NODES = {"n1", "n2", "RING"}
SUPPLY_NODES = {"sp0", "sp1", "sp2", "sn0", "sn1", "sn2"}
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
SD = 0.29        # source/drain length of a row unit: ad = W * 0.29 as in the schematic
PAD_CLEAR = 0.60  # gate pad centre to another net's stub centre: 0.40 is legal, 0.60 cuts their coupling
STACK_GAP = 0.60  # between switch stacks (with 0.3 each side for outward stubs)
DIFF_SP = 0.27   # difftap.3
CO = 0.17        # licon, mcon
CO_SP = 0.17     # licon spacing
MC_SP = 0.19     # mcon spacing (ct.2)
CO_GATE = 0.055  # licon to gate
PCO_DIFF = 0.25  # poly licon to diffusion: 0.19 (licon.14) with room for the implant's 0.125 + 0.11
POLY_EXT = 0.13  # gate end cap (poly.8)
POLY_SP = 0.21   # poly.2
IMP = 0.125      # nsdm/psdm enclosure of diff and tap
NW_ENC = 0.18    # nwell enclosure of p-diff and n-tap
TAP_H = 0.41     # tap strip: licon + 0.12 each side
TAP_GAP = 0.30   # row diffusion to tap strip
TRACK_W = 0.26   # metal-2 track: via1 0.15 + 0.055 each side
TRACK_PITCH = 0.50
STUB_W = 0.26    # metal-1 stub: via1 0.15 + 0.055 each side
CHAN_MARGIN = 0.60  # diffusion edge to the first track (poly pads stay 0.19 + from diffusion)
MIM_SP = 0.84    # capm.2a
MIM_ENC = 0.14   # metal-3 bottom plate around capm (capm.3): its fringe to the top plate is node load
MIM_V3_ENC = 0.20  # capm around via3 (capm.4: 0.14)
MIM_VIA_MARGIN = 0.80  # a VDD sheet's via column beside its cap, 0.1 um clear of capm (capm.8)
STRAP_W = 0.30    # metal-4 strap from a top plate to its landing: narrow, it adds to the timing node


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

    # ---- contacts ----
    def cut_row(self, layer, x0, x1, y0, size, space):
        """As many square cuts as fit in [x0, x1], centred, bottom edge at y0; returns their x extent."""
        n = int(math.floor((x1 - x0 + space) / (size + space) + 1e-9))
        if n < 1:
            raise ValueError(f"no room for a cut on {layer} in {x0}..{x1}")
        span = n * size + (n - 1) * space
        xa = snap(x0 + (x1 - x0 - span) / 2)
        for i in range(n):
            xc = xa + i * (size + space)
            self.rect(layer, xc, y0, xc + size, y0 + size)
        return xa, xa + span

    def cut_col(self, layer, y0, y1, x0, size, space):
        n = int(math.floor((y1 - y0 + space) / (size + space) + 1e-9))
        if n < 1:
            raise ValueError(f"no room for a cut on {layer} in {y0}..{y1}")
        span = n * size + (n - 1) * space
        ya = snap(y0 + (y1 - y0 - span) / 2)
        for i in range(n):
            yc = ya + i * (size + space)
            self.rect(layer, x0, yc, x0 + size, yc + size)
        return ya, ya + span

    def sd_row(self, x0, x1, yl, metal=True):
        """Horizontal contact row on a diffusion [x0, x1] with licons from yl to yl + 0.17: licon, li,
        and (metal) mcon and metal-1. Returns the metal-1 rectangle (or the li one)."""
        la, lb = self.cut_row(LICON, x0 + 0.04, x1 - 0.04, yl, CO, CO_SP)
        li = self.rect(LI, la - 0.08, yl, lb + 0.08, yl + CO)
        if not metal:
            return li
        ma, mb = self.cut_row(MCON, x0 + 0.06, x1 - 0.06, yl, CO, MC_SP)
        return self.rect(M1, ma - 0.06, yl - 0.03, mb + 0.06, yl + CO + 0.03)

    def sd_col(self, xl, y0, y1):
        """Vertical contact column at x = xl..xl + 0.17 over a diffusion's [y0, y1]: licon, li, mcon,
        metal-1. Returns the metal-1 rectangle."""
        la, lb = self.cut_col(LICON, y0 + 0.04, y1 - 0.04, xl, CO, CO_SP)
        self.rect(LI, xl, la - 0.08, xl + CO, lb + 0.08)
        ma, mb = self.cut_col(MCON, y0 + 0.04, y1 - 0.04, xl, CO, MC_SP)
        return self.rect(M1, xl - 0.045, ma - 0.06, xl + CO + 0.045, mb + 0.06)

    def poly_col(self, xl, y0, y1, metal=True):
        """Poly contact column, licons at x = xl..xl + 0.17 within [y0, y1] of a poly pad already drawn:
        npc, licon, li, and (metal) mcon and metal-1. Returns the li and metal-1 rectangles."""
        la, lb = self.cut_col(LICON, y0 + 0.08, y1 - 0.08, xl, CO, CO_SP)
        self.rect(NPC, xl - 0.1, la - 0.1, xl + CO + 0.1, lb + 0.1)
        li = self.rect(LI, xl, la - 0.08, xl + CO, lb + 0.08)
        if not metal:
            return li, None
        ma, mb = self.cut_col(MCON, la, lb, xl, CO, MC_SP)
        m1 = self.rect(M1, xl - 0.045, ma - 0.06, xl + CO + 0.045, mb + 0.06)
        return li, m1

    def via1(self, xc, yc):
        self.rect(VIA1, xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)

    def via2(self, xc, yc):
        self.rect(VIA2, xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)

    def via3(self, xc, yc):
        self.rect(VIA3, xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)


# --------------------------------------------------------------------------------------------------
def assign_slots(items, apart=(), alone=()):
    """Slots (0 = top) of one zone's tracks. An item is (net, dir, x0, x1): a metal-1 stub that comes into
    the zone from above ("down") or below ("up"), or a landing ("none"). Where a stub from above and one
    from below of other nets overlap in x, the upper one's track lies higher, or the two would meet. Nets
    whose spans do not overlap may share a slot. Two nets of `apart` (timing nodes) with overlapping spans
    stay two slots apart, and a net of `alone` (supply nodes) stays two slots from any net whose span
    overlaps its own, so no track runs beside it."""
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
                  or (abs(slot[m] - k) < 2 and overlap(m, pick, 2.0)
                      and ((m in apart and pick in apart) or m in alone or pick in alone))
                  for m in slot):
            k += 1
        slot[pick] = k
    return slot, span


def build(out):
    dev = {}
    for name, kind, w, l, nets in DEVICES:
        if name in dev:
            raise ValueError(f"{name} twice in DEVICES")
        dev[name] = dict(name=name, kind=kind, w=w, l=l, nets=nets)
    band = {"pfet": ("VBP", "VDD"), "nfet": ("VBN", "VSS")}
    rows = {k: [d for d in dev.values() if d["kind"] == k and d["nets"][1] == band[k][0]] for k in band}
    mims = [d for d in dev.values() if d["kind"] == "mim"]
    stacks = [(st, k) for k in ("pfet", "nfet") for st in SWITCH_STACKS[k]] + [(st, "nfet") for st in STARTUP_STACKS]
    placed = [d["name"] for k in rows for d in rows[k]] + [d["name"] for d in mims] + \
             [n for st, _ in stacks for n in st[1::2]]
    missing = set(dev) - set(placed)
    twice = {n for n in placed if placed.count(n) > 1}
    if missing or twice:
        raise ValueError(f"devices not placed: {sorted(missing)}; placed twice: {sorted(twice)}")
    for k in rows:
        want = sorted(d["nets"][0] for d in rows[k])
        if sorted(ROW_ORDER[k]) != want:
            raise ValueError(f"ROW_ORDER[{k}] does not hold the row's units: {want}")
        if len({d["l"] for d in rows[k]}) != 1:
            raise ValueError(f"the {k} row's units have one length (one poly band)")
    for st, kind in stacks:
        for i in range(1, len(st), 2):
            d = dev[st[i]]
            if d["kind"] != kind or {d["nets"][0], d["nets"][2]} != {st[i - 1], st[i + 1]}:
                raise ValueError(f"stack {st}: {st[i]} is a {d['kind']} between {d['nets'][0]} and {d['nets'][2]}")
    for d in mims:
        if d["nets"][1] != "VDD" or d["nets"][0] in RAILS:
            raise ValueError(f"{d['name']}: only a signal top plate over a VDD bottom plate is drawn")
    users = {}
    for d in dev.values():
        for net in d["nets"]:
            users.setdefault(net, set()).add(d["name"])

    def contacted(st, k):
        if k in (0, len(st) - 1) or st[k] in PORTS:
            return True
        return not users[st[k]] <= {st[k - 1], st[k + 1]}

    def inner_gap(st, k):
        """Uncontacted diffusion between two gates: their poly pads (0.27 um) and npc (0.37 um) stay
        0.27 um apart (poly.2, npc.2)."""
        return max(0.30, 0.64 - (dev[st[k - 1]]["l"] + dev[st[k + 1]]["l"]) / 2)

    def stack_width(st):
        w = 2 * (PAD_CLEAR - 0.2)
        for k in range(0, len(st), 2):
            inner = 0 < k < len(st) - 1
            w += (inner_gap(st, k) if not contacted(st, k) else max(SD, 2 * PAD_CLEAR)) if inner else SD
            if k + 1 < len(st):
                w += dev[st[k + 1]]["l"]
        return w

    def row_width(kind):
        w = 2 * (0.05 + CO + PCO_DIFF) + 2 * (POLY_EXT + POLY_SP) + 2 * (0.05 + CO + PCO_DIFF)
        widths = {d["nets"][0]: d["w"] for d in rows[kind]}
        w += sum(widths[n] for n in ROW_ORDER[kind]) + DIFF_SP * (len(ROW_ORDER[kind]) - 1)
        return w + widths[ROW_ORDER[kind][0]] + widths[ROW_ORDER[kind][-1]]

    timing_caps = [d for d in mims if d["nets"][0] in TIMING_NODES]    # on the shelf
    side_caps = [d for d in mims if d not in timing_caps]               # left of the NMOS row
    cap_l = max([d["l"] for d in timing_caps] + [0.0])
    wp_max = max(dev[n]["w"] for st in SWITCH_STACKS["pfet"] for n in st[1::2])
    wn_max = max(dev[n]["w"] for st in SWITCH_STACKS["nfet"] for n in st[1::2])
    lp, ln_ = rows["pfet"][0]["l"], rows["nfet"][0]["l"]

    def draw(nslots):
        nP, nL, nN = nslots
        # ---- vertical plan (y up)
        tap_n_y0 = 0.0
        n_y0 = tap_n_y0 + TAP_H + TAP_GAP
        n_y1 = n_y0 + 2 * SD + ln_
        zn_lo = n_y1 + CHAN_MARGIN                       # zone N, lowest track
        zn_hi = zn_lo + (nN - 1) * TRACK_PITCH
        # the timing caps' shelf between zone N and the NMOS switches, its sheet 0.3 um clear of metal-3
        # landings in zone N (m3.2); their own landings in zone L stay 1.2 um clear of it (capm.2b)
        shelf_y0 = zn_hi + CHAN_MARGIN
        shelf_y1 = shelf_y0 + (cap_l + 2 * MIM_ENC if cap_l else 0.0)
        ns_y0 = max(zn_hi + CHAN_MARGIN, shelf_y1 + 1.2 + 0.3 + 0.16 - wn_max - CHAN_MARGIN)
        zl_lo = ns_y0 + wn_max + CHAN_MARGIN             # zone L
        zl_hi = zl_lo + (nL - 1) * TRACK_PITCH
        ps_y0 = zl_hi + CHAN_MARGIN                      # PMOS switches, bottom edge
        zp_lo = ps_y0 + wp_max + CHAN_MARGIN             # zone P
        zp_hi = zp_lo + (nP - 1) * TRACK_PITCH
        p_y0 = zp_hi + CHAN_MARGIN
        p_y1 = p_y0 + 2 * SD + lp
        tap_p_y0 = p_y1 + TAP_GAP
        tap_p_y1 = tap_p_y0 + TAP_H
        rail_y = {"VSS": tap_n_y0 + TAP_H / 2, "VDD": tap_p_y0 + TAP_H / 2}
        zones = {"P": (zp_lo, zp_hi), "L": (zl_lo, zl_hi), "N": (zn_lo, zn_hi)}

        dr = Drawing("ring")
        stubs = []      # (zone, net, dir, x centre, y it starts from); dir "down" = comes from above
        landings = []   # (zone, net, x of the cap's near edge, y centre of the cap, x of the landing)

        # ---- a row of starving devices
        def draw_row(kind, x_start):
            rail = band[kind][1]
            y_lo, y_hi = (n_y0, n_y1) if kind == "nfet" else (p_y0, p_y1)
            yg0, yg1 = y_lo + SD, y_hi - SD
            if kind == "nfet":     # drains at the top, facing zone N
                chan_yl, rail_yl, zone, dirn = yg1 + CO_GATE, yg0 - CO_GATE - CO, "N", "up"
            else:
                chan_yl, rail_yl, zone, dirn = yg0 - CO_GATE - CO, yg1 + CO_GATE, "P", "down"
            pool = {}
            for d in rows[kind]:
                pool.setdefault(d["nets"][0], []).append(d)
            order = [pool[n].pop(0) for n in ROW_ORDER[kind]]
            islands = []
            dummy_l_pad = x_start + 0.05
            x = dummy_l_pad + CO + PCO_DIFF
            islands.append(("dummy", x, order[0]["w"]))     # dummies as wide as their neighbours
            x += order[0]["w"] + POLY_EXT + POLY_SP
            band_x0 = x
            band_pad_l = x + 0.05
            x = band_pad_l + CO + PCO_DIFF
            for i, d in enumerate(order):
                islands.append((d, x, d["w"]))
                x += d["w"] + (DIFF_SP if i < len(order) - 1 else 0)
            band_pad_r = x + PCO_DIFF
            band_x1 = band_pad_r + CO + 0.05
            x = band_x1 + POLY_SP + POLY_EXT
            islands.append(("dummy", x, order[-1]["w"]))
            dummy_r_pad = x + order[-1]["w"] + PCO_DIFF
            x_end = dummy_r_pad + CO + 0.05
            dr.rect(POLY, band_x0, yg0, band_x1, yg1)
            dl, drr = islands[0], islands[-1]
            dr.rect(POLY, dummy_l_pad - 0.05, yg0, dl[1] + dl[2] + POLY_EXT, yg1)
            dr.rect(POLY, drr[1] - POLY_EXT, yg0, dummy_r_pad + CO + 0.05, yg1)
            off_rail = {}           # source net -> [(island index, its rail-side metal 1)]
            for i, (d, xi, w) in enumerate(islands):
                dr.rect(DIFF, xi, y_lo, xi + w, y_hi)
                rail_m1 = dr.sd_row(xi, xi + w, rail_yl)
                if d != "dummy" and d["nets"][2] != rail:
                    off_rail.setdefault(d["nets"][2], []).append((i, rail_m1))
                else:
                    dr.rect(M1, rail_m1[0], min(rail_m1[1], rail_y[rail]), rail_m1[2], max(rail_m1[3], rail_y[rail]))
                if d == "dummy":
                    # gate, channel-side and rail-side diffusion on one li comb beside the island
                    dr.sd_row(xi, xi + w, chan_yl, metal=False)
                    pad_x = dummy_l_pad if xi < band_x0 else dummy_r_pad
                    dr.poly_col(pad_x, yg0, yg1, metal=False)
                    ys = sorted([chan_yl, rail_yl])
                    dr.rect(LI, pad_x, ys[0], pad_x + CO, ys[1] + CO)
                    for yl in (chan_yl, rail_yl):
                        xa, xb = (pad_x, xi + 0.2) if pad_x < xi else (xi + w - 0.2, pad_x + CO)
                        dr.rect(LI, xa, yl, xb, yl + CO)
                else:
                    m1 = dr.sd_row(xi, xi + w, chan_yl)
                    stubs.append((zone, d["nets"][0], dirn, xi + w / 2, (m1[1] + m1[3]) / 2))
            if kind == "nfet":
                # a second p-tap strip on the drain side, for the latch-up distance (LU.2: 15 um) of the
                # row's far end and of the switch block; on li only (the drain stubs cross it on metal 1),
                # tied to VSS through the dummies' combs
                ty0 = y_hi + TAP_GAP
                tx0, tx1 = islands[0][1], islands[-1][1] + islands[-1][2]
                dr.rect(TAP, tx0, ty0, tx1, ty0 + TAP_H)
                dr.rect(PSDM, tx0 - IMP, y_hi + TAP_GAP / 2, tx1 + IMP, ty0 + TAP_H + IMP)
                dr.cut_row(LICON, tx0 + 0.1, tx1 - 0.1, ty0 + 0.12, CO, CO_SP)
                dr.rect(LI, dummy_l_pad, ty0 + 0.12, dummy_r_pad + CO, ty0 + 0.12 + CO)
                for pad_x in (dummy_l_pad, dummy_r_pad):
                    dr.rect(LI, pad_x, chan_yl, pad_x + CO, ty0 + 0.12 + CO)
            # units whose source is not the rail (a tail over ENQ's switch): they stand together at one
            # end of the row; a metal-1 bar joins their sources, metal 2 takes it over the dummy next to
            # them to the channel side, where a stub drops into the zone like a drain's
            for net, group in off_rail.items():
                idx = sorted(i for i, _ in group)
                if idx != list(range(idx[0], idx[-1] + 1)) or idx[0] not in (1,) and idx[-1] != len(islands) - 2:
                    raise ValueError(f"the {kind} row's units with source {net} stand together at one end")
                bar = (min(m[0] for _, m in group), group[0][1][1], max(m[2] for _, m in group), group[0][1][3])
                dr.rect(M1, *bar)
                dum = islands[0] if idx[0] == 1 else islands[-1]
                xd = dum[1] + dum[2] / 2
                xv = bar[0] + 0.2 if idx[0] == 1 else bar[2] - 0.2
                yb = (bar[1] + bar[3]) / 2
                yc = chan_yl + CO / 2
                for vx, vy in ((xv, yb), (xd, yc)):      # via1 with 0.085 of metal on every side
                    dr.via1(vx, vy)
                    dr.rect(M1, vx - 0.16, vy - 0.16, vx + 0.16, vy + 0.16)
                    dr.rect(M2, vx - 0.16, vy - 0.16, vx + 0.16, vy + 0.16)
                dr.rect(M2, min(xv, xd) - 0.13, yb - 0.15, max(xv, xd) + 0.13, yb + 0.15)
                dr.rect(M2, xd - 0.13, min(yb, yc) - 0.15, xd + 0.13, max(yb, yc) + 0.15)
                stubs.append((zone, net, dirn, xd, yc))
            pads = []
            for px in (band_pad_l, band_pad_r):
                _, m1 = dr.poly_col(px, yg0, yg1)
                pads.append((px + CO / 2, m1[1] + 0.15 if kind == "pfet" else m1[3] - 0.15))
            imp = NSDM if kind == "nfet" else PSDM
            isl_x0, isl_x1 = islands[0][1], islands[-1][1] + islands[-1][2]
            if rail == "VSS":
                dr.rect(imp, isl_x0 - IMP, y_lo - TAP_GAP / 2, isl_x1 + IMP, y_hi + IMP)
            else:
                dr.rect(imp, isl_x0 - IMP, y_lo - IMP, isl_x1 + IMP, y_hi + TAP_GAP / 2)
            return x_end, pads

        # ---- switch stacks: PMOS face zone L below and zone P above, NMOS zone L above and zone N below
        def draw_stacks(sts, kind, x_start, y_base, zone_g, zone_s):
            """Stacks from x_start; each diffusion has one edge at y_base (PMOS: its bottom, NMOS: its
            top when zone_g is "N", its bottom otherwise). Source/drain contacts sit next to the gates
            (0.29 um of diffusion, ad = W * 0.29 as in the schematic); each gate is contacted on poly just
            off the diffusion, toward zone_g. Drains and gates drop stubs into zone_g; a terminal whose
            net lives on the other side (a stage's supply node) goes to zone_s; a rail terminal goes
            straight to its rail."""
            x = x_start
            own_rail = "VDD" if kind == "pfet" else "VSS"
            gate_x = {}
            for st in sts:
                ws = {dev[n]["w"] for n in st[1::2]}
                if len(ws) != 1:
                    raise ValueError(f"stack {st}: its devices have one width")
                w = ws.pop()
                if kind == "pfet":
                    y0, y1, gdir = y_base, y_base + w, -1          # gates toward zone L, below
                elif zone_g == "L":
                    y0, y1, gdir = y_base, y_base + w, 1           # gates toward zone L, above
                else:
                    y0, y1, gdir = y_base - w, y_base, 1           # start-up pulls: toward zone N, above
                ych = y0 if gdir < 0 else y1
                segs = []
                x += PAD_CLEAR - 0.2
                xs = x
                for k in range(0, len(st), 2):
                    inner = 0 < k < len(st) - 1
                    lsd = (inner_gap(st, k) if not contacted(st, k) else max(SD, 2 * PAD_CLEAR)) if inner else SD
                    segs.append(("sd", st[k], x, lsd, k))
                    x += lsd
                    if k + 1 < len(st):
                        gl = dev[st[k + 1]]["l"]
                        segs.append(("g", st[k + 1], x, gl, k + 1))
                        x += gl
                dr.rect(DIFF, xs, y0, x, y1)
                dr.rect(PSDM if kind == "pfet" else NSDM, xs - IMP, y0 - IMP, x + IMP, y1 + IMP)
                gates = [sx + sl / 2 for typ, _, sx, sl, _ in segs if typ == "g"]
                for typ, what, sx, sl, k in segs:
                    if typ == "sd":
                        inner = 0 < k < len(st) - 1
                        if not contacted(st, k):
                            continue
                        if k == 0:
                            xl = sx + sl - CO_GATE - CO
                        elif k == len(st) - 1:
                            xl = sx + CO_GATE
                        else:
                            xl = sx + (sl - CO) / 2
                        m1 = dr.sd_col(xl, y0, y1)
                        xc, yc = xl + CO / 2, (m1[1] + m1[3]) / 2
                        if what == own_rail and zone_s == "N":
                            raise ValueError(f"stack {st}: an NMOS switch on VSS is not drawn (no VSS under it)")
                        if what == own_rail:
                            dr.rect(M1, xc - STUB_W / 2, min(yc, rail_y[what]), xc + STUB_W / 2, max(yc, rail_y[what]))
                            continue
                        if what in RAILS and what != "VDD":
                            raise ValueError(f"stack {st}: a PMOS terminal on VSS is not drawn")
                        zone = zone_s if (zone_s and what in side_nets[zone_s]) else zone_g
                        if zone == zone_g:
                            near = min(abs(xc - g) for g in gates)
                            if near < PAD_CLEAR:
                                if inner:
                                    raise ValueError(f"stack {st}: inner contact too near a gate")
                                xst = xc + (PAD_CLEAR - near) * (-1 if k == 0 else 1)
                                dr.rect(M1, min(xc, xst) - STUB_W / 2, m1[1], max(xc, xst) + STUB_W / 2, m1[3])
                                xc = xst
                        zy = zones[zone][0]
                        stubs.append((zone, what, "down" if zy < yc else "up", xc, yc))
                    else:
                        g = dev[what]["nets"][1]
                        if g in RAILS:
                            raise ValueError(f"{what}: a gate on a rail is not drawn")
                        ypad = ych + gdir * (PCO_DIFF + 0.05 + CO / 2)
                        yfar = (y1 + POLY_EXT) if gdir < 0 else (y0 - POLY_EXT)
                        dr.rect(POLY, sx, yfar, sx + sl, ypad)
                        xc = sx + sl / 2
                        dr.rect(POLY, xc - 0.135, ypad - 0.165, xc + 0.135, ypad + 0.165)
                        dr.poly_col(xc - CO / 2, ypad - 0.165, ypad + 0.165)
                        dr.rect(M1, xc - 0.13, ypad - 0.16, xc + 0.13, ypad + 0.16)
                        stubs.append((zone_g, g, "down" if gdir < 0 else "up", xc, ypad))
                        gate_x.setdefault(g, xc)
                x += PAD_CLEAR - 0.2 + STACK_GAP
            return x - STACK_GAP, gate_x

        def first_gate(st):
            """x of a stack's first gate centre from the stack's start."""
            x = PAD_CLEAR - 0.2 + SD
            return x + dev[st[1]]["l"] / 2

        # ---- one MIM: capm, via3 array, metal-4 top plate; the caller draws the metal-3 sheet
        def draw_cap(d, cx0, cy0):
            w, l = d["w"], d["l"]
            dr.rect(CAPM, cx0, cy0, cx0 + w, cy0 + l)
            ya, yz = cy0 + MIM_V3_ENC, cy0 + l - MIM_V3_ENC
            nj = int(math.floor((yz - ya + 0.2) / 0.4 + 1e-9))
            y_first = snap(ya + (yz - ya - (nj * 0.4 - 0.2)) / 2)
            for j in range(nj):
                dr.cut_row(VIA3, cx0 + MIM_V3_ENC, cx0 + w - MIM_V3_ENC, y_first + j * 0.4, 0.2, 0.2)
            dr.rect(M4, cx0, cy0, cx0 + w, cy0 + l)

        def sheet_to_rail(x0, x1):
            """Vias from a metal-3 sheet drawn over the VDD rail down to the rail's metal 1."""
            ty0 = tap_p_y0
            dr.rect(M2, x0, ty0, x1, ty0 + TAP_H)
            xv = x0 + 0.3
            while xv + 0.4 < x1 + 1e-6:
                dr.via2(xv, ty0 + TAP_H / 2)
                dr.via1(xv + 0.2, ty0 + TAP_H / 2)
                xv += 0.5

        # ---- rows: the PMOS row from the start-up cap's right, the NMOS row centred under it
        left = sum(d["w"] + 2 * MIM_ENC + MIM_VIA_MARGIN + 1.6 for d in side_caps)
        pw, nw_ = row_width("pfet"), row_width("nfet")
        p_x0 = snap(max(0.0, left - (pw - nw_) / 2))
        p_x1, p_pads = draw_row("pfet", p_x0)
        xc_mid = (p_x0 + p_x1) / 2
        n_x0 = snap(xc_mid - nw_ / 2)
        n_x1, n_pads = draw_row("nfet", n_x0)
        for x, y in p_pads:                 # VBP's band pads: down to zone P, and on to zone N at one end
            stubs.append(("P", "VBP", "down", x, y))
        for x, y in n_pads:
            stubs.append(("N", "VBN", "up", x, y))
        if "VBP" in side_nets["N"]:
            x, y = p_pads[0]
            stubs.append(("N", "VBP", "down", x, y))

        # ---- switch block under the centre
        def place_columns(x0, draw_it):
            x, xmin = x0, x0
            for pcol, ncol in SWITCH_COLUMNS:
                px1, gx = (draw_stacks(pcol, "pfet", x, ps_y0, "L", "P") if draw_it
                           else (x + sum(stack_width(st) + STACK_GAP for st in pcol) - STACK_GAP, {}))
                xn = x
                if draw_it and ncol and dev[ncol[0][1]]["nets"][1] in gx:
                    xn = snap(gx[dev[ncol[0][1]]["nets"][1]] - first_gate(ncol[0]))
                xmin = min(xmin, xn)
                nx1 = (draw_stacks(ncol, "nfet", xn, ns_y0, "L", "N")[0] if draw_it
                       else xn + sum(stack_width(st) + STACK_GAP for st in ncol) - STACK_GAP + 1.0)
                x = max(px1, nx1) + STACK_GAP
            return xmin, x - STACK_GAP

        _, est = place_columns(0.0, False)
        sw_x0 = snap(xc_mid - est / 2)
        sw_xa, sw_xb = place_columns(sw_x0, True)
        dr.rect(NWELL, sw_xa - NW_ENC - 0.3, ps_y0 - NW_ENC, sw_xb + NW_ENC + 0.3, p_y0)

        # ---- start-up pulls right of the NMOS row, in its band
        su_x1 = draw_stacks(STARTUP_STACKS, "nfet", n_x1 + 0.6, n_y1, "N", None)[0] if STARTUP_STACKS else n_x1
        x_right = max(p_x1, su_x1)
        if any(n == "VDD" for st in STARTUP_STACKS for n in st[0::2]):
            # VDD for an NMOS terminal: a drop from the VDD rail, right of the PMOS row, to zone N
            x_right = max(x_right, p_x1 + 1.0)
            stubs.append(("N", "VDD", "down", x_right - 0.3, rail_y["VDD"]))

        # ---- the start-up cap (VDD plate) left of the NMOS row; its sheet's strap up the left edge
        x = 0.0
        for d in side_caps:
            x0 = x + MIM_VIA_MARGIN
            cy0 = tap_n_y0 + TAP_H + 0.3
            draw_cap(d, x0 + MIM_ENC, cy0)
            dr.rect(M3, x0, cy0 - MIM_ENC, x0 + d["w"] + 2 * MIM_ENC, cy0 + d["l"] + MIM_ENC)
            dr.rect(M3, x, cy0 - MIM_ENC, x0, tap_p_y0 + TAP_H)
            sheet_to_rail(x, x0)
            xe = x0 + MIM_ENC + d["w"]
            landings.append(("N", d["nets"][0], xe, cy0 + d["l"] - 0.5, xe + MIM_ENC + 1.2 + 0.35))
            x = xe + MIM_ENC + 1.6
        if side_caps and x > n_x0 + 0.2:
            raise ValueError("the start-up cap does not fit left of the NMOS row")

        # ---- timing caps (VDD plate) on the shelf under the NMOS switches; straps rise to zone L, and a
        # metal-3 bar takes the sheet left, over the gap between zone N and the switch block, to the
        # start-up cap's VDD strap up the left edge
        if timing_caps:
            if not side_caps:
                raise ValueError("the shelf's sheet reaches VDD over the start-up cap's strap")
            width = sum(d["w"] for d in timing_caps) + MIM_SP * (len(timing_caps) - 1)
            x = snap(xc_mid - width / 2)
            for d in timing_caps:
                cy0 = shelf_y1 - MIM_ENC - d["l"]
                draw_cap(d, x, cy0)
                landings.append(("L", d["nets"][0], None, cy0 + d["l"] - 0.5, snap(x + d["w"] / 2)))
                x += d["w"] + MIM_SP
            px0, px1 = snap(xc_mid - width / 2) - MIM_ENC, x - MIM_SP + MIM_ENC
            dr.rect(M3, px0, shelf_y0, px1, shelf_y1)
            dr.rect(M3, 0.0, shelf_y0, px0, shelf_y0 + 0.8)

        # ---- slots in each zone
        half = STUB_W / 2 + 0.07
        ytrack, spans = {}, {}
        for zone, (lo, hi) in zones.items():
            items = [(n, dirn, x - half, x + half) for z, n, dirn, x, _ in stubs if z == zone]
            items += [(n, "none", xl - 0.5, xl + 0.5) for z, n, _, _, xl in landings if z == zone]
            slot, span = assign_slots(items, apart=TIMING_NODES | SUPPLY_NODES, alone=SUPPLY_NODES)
            used[zone] = max(slot.values()) + 1 if slot else 1
            for net, k in slot.items():
                ytrack[(zone, net)] = snap(hi - k * TRACK_PITCH)
                spans[(zone, net)] = span[net]
            report[zone] = " ".join(f"{n}:{k}" for n, k in sorted(slot.items(), key=lambda kv: kv[1]))
        for port in PORTS:
            if port not in RAILS and not any(n == port for _, n in ytrack):
                raise ValueError(f"port {port} has no track")

        # ---- metal-1 stubs, metal-2 tracks
        segs_m1, vias = [], []
        for zone, net, dirn, xc, y in stubs:
            yt = ytrack[(zone, net)]
            r = dr.rect(M1, xc - STUB_W / 2, min(y, yt - 0.16), xc + STUB_W / 2, max(y, yt + 0.16))
            for other in segs_m1:                  # a stub of the same net close by: one piece of metal
                if other[0] == net and abs((other[1] + other[3]) / 2 - xc) < STUB_W + 0.14 - 1e-6:
                    ya, yb = max(r[1], other[2]), min(r[3], other[4])
                    if yb > ya:
                        dr.rect(M1, min(r[0], other[1]), ya, max(r[2], other[3]), yb)
            if not any(v[0] == yt and abs(v[1] - xc) < 0.32 for v in vias):
                dr.via1(xc, yt)
                vias.append((yt, xc))
            segs_m1.append((net,) + r)
        for i, a in enumerate(segs_m1):
            for b in segs_m1[i + 1:]:
                gap = 0.14 - 1e-6
                if a[0] != b[0] and a[1] < b[3] + gap and b[1] < a[3] + gap and a[2] < b[4] + gap and b[2] < a[4] + gap:
                    raise ValueError(f"metal-1 of {a[0]} and {b[0]} meet near x = {a[1]:.2f}, y = {a[2]:.2f}")
        labelled = set()
        for (zone, net), (x0, x1) in spans.items():
            yt = ytrack[(zone, net)]
            dr.rect(M2, x0, yt - TRACK_W / 2, x1, yt + TRACK_W / 2)
            if os.environ.get("RING_DEBUG_LABELS") and net not in PORTS:   # names for parasitic studies
                lay, tt = TEXT[M2]
                dr.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), yt), layer=lay, texttype=tt))
            if net in PORTS and net not in RAILS and net not in labelled:
                dr.label(M2, net, x0, yt - TRACK_W / 2, x0 + 0.6, yt + TRACK_W / 2)
                labelled.add(net)

        # ---- MIM straps: metal 4 from the cap to its landing, then via3, metal-3 pad, via2 to the track
        for zone, net, xe, yc, xl in landings:
            yt = ytrack[(zone, net)]
            if xe is not None:                       # sideways first, from the cap's near edge
                dr.rect(M4, xe - 0.5, yc - STRAP_W / 2, xl + STRAP_W / 2, yc + STRAP_W / 2)
            dr.rect(M4, xl - STRAP_W / 2, min(yc, yt - 0.3), xl + STRAP_W / 2, max(yc, yt + 0.3))
            dr.rect(M4, xl - 0.2, yt - 0.2, xl + 0.2, yt + 0.2)     # via3 needs 0.065 of metal 4
            dr.rect(M2, xl - 0.2, yt - 0.15, xl + 0.2, yt + 0.15)   # and via2 0.04 of metal 2
            dr.rect(M3, xl - 0.3, yt - 0.3, xl + 0.3, yt + 0.3)
            dr.via3(xl, yt)
            dr.via2(xl, yt)

        # ---- taps and rails across the whole width; n-well over the PMOS row and its tap
        x_left = 0.0
        for (ty0, imp, net) in ((tap_n_y0, PSDM, "VSS"), (tap_p_y0, NSDM, "VDD")):
            ty1 = ty0 + TAP_H
            dr.rect(TAP, x_left, ty0, x_right, ty1)
            if net == "VSS":
                dr.rect(imp, x_left - IMP, ty0 - IMP, x_right + IMP, ty1 + TAP_GAP / 2)
            else:
                dr.rect(imp, x_left - IMP, ty0 - TAP_GAP / 2, x_right + IMP, ty1 + IMP)
            dr.cut_row(LICON, x_left + 0.1, x_right - 0.1, ty0 + 0.12, CO, CO_SP)
            dr.rect(LI, x_left, ty0 + 0.12, x_right, ty0 + 0.12 + CO)
            dr.cut_row(MCON, x_left + 0.1, x_right - 0.1, ty0 + 0.12, CO, MC_SP)
            dr.rect(M1, x_left, ty0, x_right, ty1)
            dr.label(M1, net, x_left, ty0, x_left + 1.0, ty1)
        dr.rect(NWELL, x_left - NW_ENC - IMP, p_y0 - NW_ENC, x_right + NW_ENC + IMP, tap_p_y1 + NW_ENC)
        return dr

    # nets that live on one side of the switch block (the supply nodes of the stages and the bias nets)
    side_nets = {"P": {d["nets"][0] for d in rows["pfet"]} | {d["nets"][2] for d in rows["pfet"]} - {"VDD"} | {"VBP"},
                 "N": {d["nets"][0] for d in rows["nfet"]} | {d["nets"][2] for d in rows["nfet"]} - {"VSS"} | {"VBN"}
                      | {n for st in STARTUP_STACKS for n in st[0::2] if n not in RAILS}
                      | {dev[n]["nets"][1] for st in STARTUP_STACKS for n in st[1::2]}}
    used, report = {"P": 12, "L": 12, "N": 12}, {}
    draw((12, 12, 12))                     # the slots depend on x only: draw again with their numbers
    dr = draw((used["P"], used["L"], used["N"]))

    lib = gdstk.Library("loutick_ring", unit=1e-6, precision=1e-9)
    lib.add(dr.cell)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
    bb = dr.cell.bounding_box()
    w, h = bb[1][0] - bb[0][0], bb[1][1] - bb[0][1]
    print(f"ring: {len(DEVICES)} devices, {w:.2f} x {h:.2f} um = {w * h:.0f} um2 -> {out}")
    for zone in ("P", "L", "N"):
        print(f"  zone {zone} tracks (slot 0 at the top): {report[zone]}")


def check(spice):
    """Differences between DEVICES and the subcircuit `ring` of a schematic, one line each ([] if none)."""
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
                model = next(w for w in t[1:] if "=" not in w and w in kinds or w.startswith("sky130"))
                i = t.index(model)
                par = dict(w.split("=", 1) for w in t[i + 1:] if "=" in w)
                nets = t[1:i]
                nets = (nets[0], nets[1], nets[2]) if kinds.get(model) in ("nfet", "pfet") else tuple(nets)
                found[t[0]] = (kinds.get(model, model), float(par["W"]), float(par["L"]), nets)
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
