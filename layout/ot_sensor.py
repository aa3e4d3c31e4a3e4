#!/usr/bin/env python3
"""Draws ot_sensor (cells/ot_sensor.spice) in Magic from the kit's device generators.

    python3 layout/ot_sensor.py [--out build/layout] [--check] [--nets]

Magic runs twice in batch: once for one device of each kind (layout/kit.py reads where each
generator puts its contacts), once to place and wire the cell. It writes
build/layout/ot_sensor/ot_sensor.mag (with its device cells) and build/layout/ot_sensor.gds;
--check adds Magic's full DRC count to the second run's output; --nets prints each channel's nets
and their spans, from which LANES is written, and stops before Magic's second run.

Floorplan, bottom to top: the resistor string (RP, RT and RTH from one unit, interdigitated, a
dummy at each end), with MNS3, MCD and MNH over it; the PTAT core MA/MB as a 3x3 of units, MA in
the middle, in three rows whose columns start at one x, with the cascode, the comparator and the
small NMOS beside them; the PMOS mirror's 18 segments (MP1, MP2, MP6) in two rows of one column
pattern on one centroid, with the cascodes, the comparator's load and the logic's PMOS beside
them; the PMOS stacks (MP4, MP3, MPCB, MPS, MP5) in two rows.

Wiring: the rows face wiring channels, two rows to a channel where they can (the lower row's
contacts go up to it, the upper row's down, its devices drawn with their gate contacts and ring
metal on the channel's side). Each contact is a via1 on its metal1 with a metal2 stub to its net's
metal3 track in the channel; the tracks of each channel are listed by hand in LANES, bottom lane
first, nets sharing a lane when their spans do not overlap. A net met in more than one channel,
and every port, has a metal2 trunk in the left margin (TRUNKS), where the ports are labelled in
the schematic's order. Every guard ring is a tap of the device's body: GND for the NMOS and the
string, VIN for the PMOS.
"""
from __future__ import annotations

import argparse
import fnmatch
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (NFET, PFET, UM, Device, bound, devices_tcl, fingers, mos, paint_tcl,  # noqa: E402
                 ports_tcl, protos, square, trunk_rect, workdir, write_cell)

# COUNTS: the placement follows from these.
N_MB = 8        # MB's units (w=10 l=4 nf=4 each, MA's own size): K = 8
N_SEG = 6       # segments of each mirror device MP1, MP2, MP6 (w=10 l=4, in series)
N_MP4 = 9       # segments of NC's copy
N_MP3 = 3       # segments of NL's copy
N_MPCB = 4      # segments of PC's diode
N_MPS = 6       # segments of the start-up source
N_MP5 = 3       # segments of the bias check's copy
N_RP = 5        # string units, all res_high_po_0p35 l=20: RP from VS to VP
N_RT = 23       # RT from VP to RTF
N_RTH = 1       # RTH from RTF to GND
N_RDUMMY = 1    # dummy units at each end of the string, both ends at GND

ROOT = Path(__file__).resolve().parents[1]
CELL = "ot_sensor"
PORTS = ["VIN", "GND", "VREF", "NB", "PB", "OT", "IPT"]
RES = "sky130::sky130_fd_pr__res_high_po_0p35"
UP = "botc 0 viagb 100"                 # gate contacts on top, ring metal1 on the bottom
DOWN = "topc 0 botc 1 viagt 100"        # the same device mirrored: both on the other side
NX = N_RP + N_RT + N_RTH + 2 * N_RDUMMY
# generator parameters of each device kind (w is one finger's width); each is drawn both ways
KINDS = {
    "ncore": (NFET, "w 10 l 4 nf 4"),       # MA, and each unit of MB
    "ncas": (NFET, "w 10 l 2 nf 4"),        # MBC
    "npair": (NFET, "w 10 l 2 nf 2"),       # MC1, MC2
    "nswitch": (NFET, "w 10 l 1 nf 1"),     # MNH
    "ndiode": (NFET, "w 1.4 l 10 nf 1"),    # MCD
    "nbias": (NFET, "w 2 l 8 nf 1"),        # MNL, MNPC
    "ntail": (NFET, "w 4 l 8 nf 1"),        # MCT
    "ncheck": (NFET, "w 2 l 10 nf 1"),      # MNB
    "nsense": (NFET, "w 1 l 2 nf 1"),       # MNS2
    "npull": (NFET, "w 1 l 10 nf 1"),       # MNS3
    "nlogic": (NFET, "w 1 l 1 nf 1"),       # MNN1, MNN2, MNI
    "pmirror": (PFET, "w 10 l 4 nf 1"),     # MP1, MP2, MP6 segments
    "pcas": (PFET, "w 5 l 4 nf 1"),         # MP1C, MP2C, MP6C
    "pnc": (PFET, "w 4.7 l 4 nf 1"),        # MP4 segments
    "pnl": (PFET, "w 1.25 l 4 nf 1"),       # MP3 segments
    "punit": (PFET, "w 1 l 4 nf 1"),        # MPCB and MPS segments
    "pcheck": (PFET, "w 1.665 l 4 nf 1"),   # MP5 segments (1.667 in the schematic, on Magic's grid)
    "pload": (PFET, "w 4 l 4 nf 1"),        # MC3, MC4
    "plogic": (PFET, "w 2 l 1 nf 1"),       # MPN1, MPN2, MPI
}

GAP = 2 * UM          # between device outlines in a row, and between rows that share no channel
MARGIN = 1 * UM       # from a row to the first or last track of a channel
PITCH = 160           # track pitch (0.8 um); tracks are metal3, 0.4 um wide
TRACK = 40            # half width of a track
STUB = 30             # half width of a metal2 stub or trunk
STUB_SPACE = 2 * STUB + 40
TRUNK_PITCH = 160
V1 = 26               # half size of a via1 tile
V2 = 28               # half size of a via2 tile
PAD = 32              # half size of a metal1 landing pad

# The tracks of each channel, bottom lane first: each string one lane, its nets (glob patterns)
# sharing it. Channel 0 is under the string, channel 1 between the string and the core's lowest
# row, then one channel to each pair of facing rows.
LANES = {
    0: ["RP_1 RP_3", "RT_2 RT_4 RT_6 RT_8 RT_10 RT_12 RT_14 RT_16 RT_18 RT_20 RT_22", "VP", "GND"],
    1: ["RT_1 RT_3 RT_5 RT_7 RT_9 RT_11 RT_13 RT_15 RT_17 RT_19 RT_21", "RP_2 RP_4", "VS", "RTF",
        "GND", "VP", "NC", "PG", "SU", "X", "XB", "NG", "BL", "NB"],
    2: ["CA", "VREF", "OUT", "VP", "PG", "NC", "X", "BL", "OT", "CT", "VS", "NG", "XB", "GND",
        "NL", "PC"],
    3: ["CA N1", "OUT", "X", "BL", "OT", "PG", "VIN", "MP?S1", "MP1S2", "MP2S2", "MP6S2", "MP?S3",
        "MP1S4", "MP2S4", "MP6S4", "MP?S5", "P1", "P2", "P6", "PC", "NG", "IPT"],
    4: ["MP4S* MP3S*", "NC", "NL", "VIN", "PG", "PC", "SU", "PB", "BL", "MPCBS* MPSS* MP5S*"],
}
# metal2 trunks in the left margin, from the cell outwards: the ports, then every other net met in
# more than one channel
TRUNKS = PORTS + ["PG", "PC", "NG", "VP", "VS", "XB", "NC", "NL", "X", "SU", "BL", "CA", "OUT"]


def chain(prefix, n, first, last):
    """Nodes of an n-segment series stack from first to last: first, PREFIX1 .. PREFIX(n-1), last."""
    return [first] + [f"{prefix}{k}" for k in range(1, n)] + [last]


def stack(name, kind, n, first, last, gate, body, node=None):
    """The segments NAME_1 .. NAME_n of a series stack, left to right, from first to last."""
    nodes = chain(node or f"{name}S", n, first, last)
    return [mos(f"{name}_{k}", kind, [nodes[k - 1], nodes[k]], gate, body) for k in range(1, n + 1)]


def core_rows():
    """MA and MB's eight units as a 3x3, MA in the middle: rows bottom to top."""
    if N_MB != 8:
        sys.exit("the 3x3 holds MA and eight MB units")
    mb = [mos(f"MB_{k}", "ncore", fingers(4, "VS", "XB"), "NG", "GND") for k in range(1, N_MB + 1)]
    ma = mos("MA", "ncore", fingers(4, "VP", "NG"), "NG", "GND")
    return [mb[0:3], [mb[3], ma, mb[4]], mb[5:8]]


def mirror_rows():
    """The 18 segments of MP1, MP2 and MP6 in two rows of nine columns, A B C C A B B C A in
    both: each device has columns whose mean is the middle one and both rows, so all three share
    one centroid. Each device's segments run from VIN column by column, the lower row first, so
    that the two segments of a column are consecutive."""
    groups = {"MP1": "P1", "MP2": "P2", "MP6": "P6"}
    columns = ["MP1", "MP2", "MP6", "MP6", "MP1", "MP2", "MP2", "MP6", "MP1"]
    mid = (len(columns) - 1) / 2
    rows = [[None] * len(columns), [None] * len(columns)]
    for g, last in groups.items():
        cols = [c for c, h in enumerate(columns) if h == g]
        if 2 * len(cols) != N_SEG or sum(cols) != mid * len(cols):
            sys.exit(f"{g}: columns {cols} hold no common centroid of {N_SEG} segments")
        nodes = chain(f"{g}S", N_SEG, "VIN", last)
        places = [(c, r) for c in cols for r in (0, 1)]
        for k, (c, r) in enumerate(places, 1):
            rows[r][c] = mos(f"{g}_{k}", "pmirror", [nodes[k - 1], nodes[k]], "PG", "VIN")
    return rows


def string():
    """RP, RT and RTH from the one unit: RP's five units spread symmetrically among RT's (one in
    the middle), RTH beside the middle, a dummy at each end with both ends at GND. The string runs
    VS - RP - VP - RT - RTF - RTH - GND, serpentine: each unit enters at the end where the one
    before it left, so every joint joins two heads on one side."""
    n = N_RP + N_RT + N_RTH
    rp = [round((2 * k + 1) * n / (2 * N_RP) - 0.5) for k in range(N_RP)]
    if rp != sorted(n - 1 - p for p in rp) or len(set(rp)) != N_RP:
        sys.exit(f"RP's places {rp} are not symmetric")
    rth = [n // 2 - 1]
    rt = [p for p in range(n) if p not in rp + rth]
    units = rp + rt + rth                      # places in the string's order
    nodes = (chain("RP_", N_RP, "VS", "VP")[:-1] + chain("RT_", N_RT, "VP", "RTF")[:-1]
             + chain("RTH_", N_RTH, "RTF", "GND"))
    ends = [("GND", "GND")] * NX
    for i, p in enumerate(units):
        a, b = nodes[i], nodes[i + 1]
        ends[N_RDUMMY + p] = (a, b) if i % 2 == 0 else (b, a)
    return Device("R", "res", ends=ends, ring="GND")


def floorplan():
    """The rows bottom to top, each with the channel its contacts go to and whether it faces up
    (the channel above it) or down."""
    core = core_rows()
    mirror = mirror_rows()
    # each NMOS row: its own devices left of the core, the marker CORE (where the 3x3's columns
    # start, the same x in the three rows), the core's row, its own devices right of the core
    row_a = [mos("MNS3", "npull", ["GND", "PG"], "SU", "GND"),
             mos("MCD", "ndiode", ["VP", "NC"], "NC", "GND"),
             mos("MNH", "nswitch", ["GND", "RTF"], "X", "GND"),
             CORE, *core[0],
             mos("MNB", "ncheck", ["GND", "BL"], "NB", "GND"),
             mos("MNS2", "nsense", ["GND", "SU"], "NG", "GND")]
    row_b = [mos("MC1", "npair", fingers(2, "CT", "CA"), "VP", "GND"),
             mos("MC2", "npair", fingers(2, "CT", "OUT"), "VREF", "GND"),
             mos("MBC", "ncas", fingers(4, "XB", "PG"), "NC", "GND"),
             CORE, *core[1],
             mos("MNN1", "nlogic", ["GND", "X"], "OUT", "GND"),
             mos("MNN2", "nlogic", ["GND", "X"], "BL", "GND"),
             mos("MNI", "nlogic", ["GND", "OT"], "X", "GND")]
    row_c = [mos("MCT", "ntail", ["GND", "CT"], "NL", "GND"),
             mos("MNL", "nbias", ["GND", "NL"], "NL", "GND"),
             mos("MNPC", "nbias", ["GND", "PC"], "NL", "GND"),
             CORE, *core[2]]
    row_m0 = mirror[0] + [
        mos("MC3", "pload", ["VIN", "CA"], "CA", "VIN"),
        mos("MC4", "pload", ["VIN", "OUT"], "CA", "VIN"),
        mos("MPN1", "plogic", ["VIN", "N1"], "OUT", "VIN"),
        mos("MPN2", "plogic", ["N1", "X"], "BL", "VIN"),
        mos("MPI", "plogic", ["VIN", "OT"], "X", "VIN")]
    row_m1 = mirror[1] + [
        mos("MP1C", "pcas", ["P1", "PG"], "PC", "VIN"),
        mos("MP2C", "pcas", ["P2", "NG"], "PC", "VIN"),
        mos("MP6C", "pcas", ["P6", "IPT"], "PC", "VIN")]
    row_p0 = (stack("MP4", "pnc", N_MP4, "VIN", "NC", "PG", "VIN")
              + stack("MP3", "pnl", N_MP3, "VIN", "NL", "PG", "VIN"))
    row_p1 = (stack("MPCB", "punit", N_MPCB, "VIN", "PC", "PC", "VIN")
              + stack("MPS", "punit", N_MPS, "VIN", "SU", "PB", "VIN", node="MPSS")
              + stack("MP5", "pcheck", N_MP5, "VIN", "BL", "PG", "VIN"))
    # (devices, channel, facing up)
    return [([string()], 1, True), (row_a, 1, False), (row_b, 2, True), (row_c, 2, False),
            (row_m0, 3, True), (row_m1, 3, False), (row_p0, 4, True), (row_p1, 4, False)]


CORE = "CORE"


def flip(r):
    return (r[0], -r[3], r[2], -r[1])


def oriented(g, up):
    """A generator's geometry as drawn facing up, or mirrored top to bottom."""
    if up:
        return g
    out = {}
    for k, v in g.items():
        if isinstance(v, list):
            out[k] = [flip(r) for r in v]
        else:
            out[k] = flip(v)
    return out


def lane_of(ch, net):
    hits = [i for i, lane in enumerate(LANES.get(ch, []))
            if any(fnmatch.fnmatchcase(net, p) for p in lane.split())]
    if len(hits) != 1:
        sys.exit(f"channel {ch}: net {net} is in {len(hits)} lanes of LANES")
    return hits[0]


def draw(out: Path, check: bool, nets: bool = False) -> None:
    work = workdir(out, CELL)
    kinds = {}
    for k, (gen, params) in KINDS.items():
        kinds[k] = (gen, f"{params} {UP}")
        kinds[k + "_down"] = (gen, f"{params} {DOWN}")
    kinds["res"] = (RES, f"w 0.35 l 20 nx {NX} viagb 100")
    # the generators draw a device facing down as the mirror image of it facing up
    geo = protos(work, {k: v for k, v in kinds.items() if not k.endswith("_down")})
    for k in KINDS:
        geo[k + "_down"] = oriented(geo[k], False)
    rows = floorplan()

    # x: each row left to right; the core's columns start at one x in every row
    def place(devs, x_core):
        x = 0
        for d in devs:
            if d is CORE:
                x = max(x, x_core)
                continue
            o = geo[d.kind]["outline"]
            d.x = x - o[0]
            x = d.x + o[2] + GAP
        return x

    for devs, _ch, up in rows:
        for d in devs:
            if d is not CORE and d.kind != "res" and not up:
                d.kind += "_down"
    x_core = max(place(devs[:devs.index(CORE)], 0) for devs, _c, _u in rows if CORE in devs)
    for devs, _ch, _up in rows:
        place(devs, x_core)
    rows = [([d for d in devs if d is not CORE], ch, up) for devs, ch, up in rows]

    # pins: (channel, net, device, x, y in the device, True if the stub goes up, metal1 rects)
    pins = []
    for devs, ch, up in rows:
        for d in devs:
            g = geo[d.kind]
            ring = g["ring"]
            yr = (ring[1] + ring[3]) // 2
            if d.kind == "res":
                for (top, bot), tp, bt in zip(d.ends, g["tops"], g["bottoms"]):
                    for net, h, to_top in ((top, tp, True), (bot, bt, False)):
                        xh, yh = (h[0] + h[2]) // 2, (h[1] + h[3]) // 2
                        # the head's metal1 is narrower than a via1: a landing pad on it
                        pins.append((ch if to_top else ch - 1, net, d, xh, yh, to_top,
                                     [(xh - 26, yh - 38, xh + 26, yh + 38)]))
                pins.append((ch - 1, d.ring, d, ring[2], yr, False, [square(ring[2], yr, PAD)]))
                continue
            strips = g["strips"]
            if len(strips) != len(d.strips):
                sys.exit(f"{d.name}: {len(strips)} contacts drawn, {len(d.strips)} nets given")
            for net, s in zip(d.strips, strips):
                xc = (s[0] + s[2]) // 2
                if up:
                    pins.append((ch, net, d, xc, s[3] - 38, True, [(xc - 26, s[3] - 76, xc + 26, s[3])]))
                else:
                    pins.append((ch, net, d, xc, s[1] + 38, False, [(xc - 26, s[1], xc + 26, s[1] + 76)]))
            bar = bound(g["gates"])
            yc = (bar[1] + bar[3]) // 2
            xg = g["outline"][0] - 80
            pins.append((ch, d.gate, d, xg, yc, up, [(xg - PAD, bar[1], bar[2], bar[3]), square(xg, yc, PAD)]))
            pins.append((ch, d.ring, d, ring[2], yr, up, [square(ring[2], yr, PAD)]))

    # trunks: exactly the ports and the nets met in more than one channel
    chans = defaultdict(set)
    for ch, net, *_ in pins:
        chans[net].add(ch)
    need = set(PORTS) | {n for n, c in chans.items() if len(c) > 1}
    if set(TRUNKS) != need or len(TRUNKS) != len(need):
        sys.exit(f"TRUNKS: missing {sorted(need - set(TRUNKS))}, not needed {sorted(set(TRUNKS) - need)}")
    trunk_x = {n: -4 * UM - k * TRUNK_PITCH for k, n in enumerate(TRUNKS)}

    # tracks: each net's span in each channel, out to its trunk
    spans = defaultdict(lambda: [10 ** 9, -10 ** 9])
    for ch, net, d, x, *_ in pins:
        s = spans[(ch, net)]
        s[0], s[1] = min(s[0], d.x + x), max(s[1], d.x + x)
    for (ch, net), s in spans.items():
        if net in trunk_x:
            s[0] = min(s[0], trunk_x[net])
        s[0], s[1] = s[0] - 40, s[1] + 40
        if s[1] - s[0] < 200:
            s[1] = s[0] + 200
    if nets:
        for ch in sorted({c for c, _n in spans}):
            print(f"channel {ch}:")
            for (c, net), sp in sorted(spans.items(), key=lambda kv: kv[1][0]):
                if c == ch:
                    print(f"  {net:8s} {sp[0] / UM:8.2f} {sp[1] / UM:8.2f}")
        return
    # nets sharing a lane must not overlap
    lanes = defaultdict(list)
    for (ch, net), s in spans.items():
        lanes[(ch, lane_of(ch, net))].append((s[0], s[1], net))
    for (ch, k), segs in lanes.items():
        segs.sort()
        for a, b in zip(segs, segs[1:]):
            if b[0] < a[1] + 60:          # metal3 spacing, 0.3 um
                sys.exit(f"channel {ch}, lane {k}: {a[2]} and {b[2]} overlap")
    for ch, ls in LANES.items():
        for k, lane in enumerate(ls):
            if (ch, k) not in lanes:
                sys.exit(f"channel {ch}, lane {k} ({lane}) holds no net")

    # y: channels and rows bottom to top
    heights = [max(geo[d.kind]["outline"][3] - geo[d.kind]["outline"][1] for d in devs)
               for devs, _c, _u in rows]
    ch_base = {}
    y = 0
    ch_base[0] = y + MARGIN
    y = ch_base[0] + (len(LANES[0]) - 1) * PITCH + MARGIN
    for r, (devs, ch, up) in enumerate(rows):
        if up:           # the row's top meets its channel
            top = y + heights[r]
            for d in devs:
                d.y = top - geo[d.kind]["outline"][3]
            ch_base[ch] = top + MARGIN
            y = ch_base[ch] + (len(LANES[ch]) - 1) * PITCH + MARGIN
        else:            # the row's bottom meets its channel
            if ch not in ch_base:
                ch_base[ch] = y + MARGIN
                y = ch_base[ch] + (len(LANES[ch]) - 1) * PITCH + MARGIN
            for d in devs:
                d.y = y - geo[d.kind]["outline"][1]
            y += heights[r] + GAP
    height = y - GAP

    def lane_y(ch, net):
        return ch_base[ch] + lane_of(ch, net) * PITCH

    # stubs that meet in one channel from above and below must be apart where both run
    stubs = defaultdict(list)
    for ch, net, d, x, y0, up, _ in pins:
        x, y0, yl = d.x + x, d.y + y0, lane_y(ch, net)
        lo, hi = (y0 - V1 - 12, yl + TRACK) if up else (yl - TRACK, y0 + V1 + 12)
        stubs[ch].append((x, lo, hi, net, d.name))
    for ch, ss in stubs.items():
        ss.sort()
        for i, a in enumerate(ss):
            for b in ss[i + 1:]:
                if b[0] - a[0] >= STUB_SPACE:
                    break
                if a[3] != b[3] and a[1] < b[2] + 40 and b[1] < a[2] + 40:
                    sys.exit(f"channel {ch}: stubs of {a[3]} ({a[4]}) and {b[3]} ({b[4]}) at x "
                             f"{a[0] / UM:.2f} and {b[0] / UM:.2f} um meet")

    # the Tcl
    t = devices_tcl(CELL, [d for devs, _c, _u in rows for d in devs], kinds, geo)
    paint = defaultdict(list)
    vias2 = []
    for ch, net, d, x, y0, up, m1 in pins:
        for r in m1:
            paint["metal1"].append((d.x + r[0], d.y + r[1], d.x + r[2], d.y + r[3]))
        x, y0, yl = d.x + x, d.y + y0, lane_y(ch, net)
        paint["via1"].append(square(x, y0, V1))
        if up:
            paint["metal2"].append((x - STUB, y0 - V1 - 12, x + STUB, yl + TRACK))
        else:
            paint["metal2"].append((x - STUB, yl - TRACK, x + STUB, y0 + V1 + 12))
        # one via2 where stubs of one net come closer than two vias may: a metal2 bridge
        # to the via already there
        near = [v for v in vias2 if abs(x - v[0]) < STUB_SPACE and v[1] == yl]
        if near:
            x0 = near[0][0]
            paint["metal2"].append((min(x, x0) - STUB, yl - TRACK, max(x, x0) + STUB, yl + TRACK))
        else:
            vias2.append((x, yl))
            paint["via2"].append(square(x, yl, V2))
    for (ch, net), s in spans.items():
        yl = lane_y(ch, net)
        paint["metal3"].append((s[0], yl - TRACK, s[1], yl + TRACK))
        if net in trunk_x:
            paint["via2"].append(square(trunk_x[net], yl, V2))
    labels = []
    for net, xt in trunk_x.items():
        ys = [lane_y(ch, n) for (ch, n) in spans if n == net]
        rect = trunk_rect(xt, ys, STUB, TRACK)
        paint["metal2"].append(rect)
        if net in PORTS:
            labels.append((net, rect))
    t += paint_tcl(paint, ("metal1", "metal2", "metal3", "via1", "via2"))
    t += ports_tcl([(net, "metal2", dict(labels)[net]) for net in PORTS])
    want = [d.name for devs, _c, _u in rows for d in devs]
    write_cell(out, CELL, t, want, check)
    width = (max(d.x + geo[d.kind]["outline"][2] for devs, _c, _u in rows for d in devs)
             - min(trunk_x.values()) + STUB) / UM
    print(f"{CELL}: {len(want)} device cells, {width:.1f} x {height / UM:.1f} um, "
          f"{out / (CELL + '.gds')}")


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "layout"))
    ap.add_argument("--check", action="store_true", help="print Magic's full DRC count")
    ap.add_argument("--nets", action="store_true",
                    help="print each channel's nets and their spans (for LANES), and stop")
    args = ap.parse_args()
    draw(Path(args.out).resolve(), args.check, args.nets)


if __name__ == "__main__":
    main()
