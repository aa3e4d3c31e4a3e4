#!/usr/bin/env python3
"""Draws dropout_detector (cells/dropout_detector.spice) in Magic from the kit's device generators.

    python3 layout/dropout_detector.py [--out build/layout] [--check]

Magic runs twice in batch. The first run draws one device of each kind, so that the script can
read where each generator puts its contacts; the second places every device and wires the cell,
then writes build/layout/dropout_detector/dropout_detector.mag (with its device cells) and
build/layout/dropout_detector.gds.
--check adds Magic's full DRC count to the second run's output.

Floorplan, bottom to top: the R0/R1 string (with MP3 and the local bias's PMOS pair beside it),
the sense array in four rows (MN1, MN2, their cascodes, the local NB diode and the fixed-share
stack, point-symmetric about its centre), the comparator pair as a cross-quad in two rows (with
the tail, the second stage's NMOS and the inverter's NMOS beside it), the PMOS row (the loads
interleaved XA A B XB XB B A XA, the second stage, the inverter).
Wiring follows the placement, with no search: above each row is a channel with one metal3 track
for each net of that row, in the row's own fixed order (the string's lower ends have a channel
below it); every terminal goes up on a metal2 stub to its net's track. The ports run on metal2
trunks in the left margin, labelled there; every other net met in more than one channel runs on
one metal4 trunk at a place the floorplan names (A and B mirrored about the pair's centre line,
the sense array's nets about the array's). Every guard ring is a tap of the device's body net:
GND for the NMOS and the string, VIN for the PMOS.
"""
from __future__ import annotations

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (NFET, PFET, RES, UM, Device, bound, devices_tcl, fingers, mos,  # noqa: E402
                 paint_tcl, place_row, ports_tcl, protos, square, trunk_rect, workdir,
                 write_cell)

# COUNTS: the placement follows from this table.
N_MN1 = 10      # sense mirror MN1, unit fingers (w=2 l=2), and its cascode MNC1
N_MN2 = 2       # MN2 and its cascode MNC2: the string carries N_MN2/N_MN1 of ISNS
N_MNB = 2       # the local NB diode MNB1, MNB2: two units in series
N_STAGES = 6    # fixed-share stack MF1..MF6, in series
N_MF = 3        # unit fingers of each stack stage
N_R0 = 2        # R0 units (hysteresis)
N_R1 = 10       # R1 units (threshold)
N_RDUMMY = 1    # dummy resistors at each end of the string, both ends at GND
ARRAY_ROWS = 4  # the sense array: the cascodes in the outer rows, the mirror in the inner ones

ROOT = Path(__file__).resolve().parents[1]
CELL = "dropout_detector"
PORTS = ["VIN", "GND", "VOUT", "ISNS", "PB", "DO"]
MOS_OPTS = "botc 0 viagb 100"           # gate contacts on top only; metal1 on the ring's bottom
NX = N_R0 + N_R1 + 2 * N_RDUMMY
# generator parameters of each device kind; a generator's w is the width of one finger
KINDS = {
    "nunit": (NFET, f"w 2 l 2 nf 1 {MOS_OPTS}"),
    "ntail": (NFET, f"w 2 l 2 nf 3 {MOS_OPTS}"),
    "npair": (NFET, f"w 10 l 4 nf 8 {MOS_OPTS}"),
    "nsmall": (NFET, f"w 1 l 2 nf 1 {MOS_OPTS}"),
    "ninv": (NFET, f"w 2 l 0.5 nf 1 {MOS_OPTS}"),
    "pswitch": (PFET, f"w 20 l 0.5 nf 8 {MOS_OPTS}"),
    "punit": (PFET, f"w 4 l 2 nf 1 {MOS_OPTS}"),
    "pload": (PFET, f"w 5 l 2.5 nf 1 {MOS_OPTS}"),
    "pcopy": (PFET, f"w 1.25 l 2.5 nf 1 {MOS_OPTS}"),
    "pinv": (PFET, f"w 4 l 0.5 nf 1 {MOS_OPTS}"),
    "rstring": (RES, f"w 1.41 l 5.52 nx {NX} viagb 100"),
}

GAP = 2 * UM          # between device outlines in a row
MARGIN = 1 * UM       # from a row to the first or last track of a channel
PITCH = 1 * UM        # track pitch; tracks are metal3, 0.4 um wide
TRACK = 40            # half width of a track
STUB = 30             # half width of a metal2 stub or trunk
TRUNK_PITCH = 160     # the ports' metal2 trunks in the left margin
V1 = 26               # half size of a via1 tile (0.26 um)
V2 = 28               # half size of a via2 tile (0.28 um)
V3 = 32               # half size of a via3 tile (0.32 um)
M4 = 40               # half width of a metal4 trunk
M4_PITCH = 200        # least distance between two metal4 trunks that share a channel
PAD = 32              # half size of a metal1 landing pad

# TRACK ORDER of each channel, from the row up; the pair's channels are mirror images of each
# other (A and B outermost, then the inputs), and the sense array's are the same in every row.
STRING_TRACKS = (["GND", "INP"] + [f"RB{k}" for k in range(N_R1 - 1, 0, -1)]
                 + ["N1", "RA1", "VIN", "PBM", "NB", "PB", "DO"])
ARRAY_TRACKS = ["GND", "D1", "NB"] + [f"F{k}" for k in range(1, N_STAGES)] + ["INP", "M2", "M1", "ISNS"]
QUAD_A_TRACKS = ["GND", "NB", "TAIL", "A", "INP", "VOUT", "B"]
QUAD_B_TRACKS = ["GND", "D", "X", "DO", "TAIL", "B", "VOUT", "INP", "A"]
PMOS_TRACKS = ["VIN", "D", "X", "DO", "A", "B"]


def interleave(counts: dict, n: int, fixed: dict) -> list:
    """n places, the groups of fixed at their given places, the rest spread evenly by count."""
    row = [None] * n
    for c, g in fixed.items():
        row[c] = g
    free = [c for c in range(n) if row[c] is None]
    done = {g: 0 for g in counts}
    for j, c in enumerate(free):
        g = max(counts, key=lambda g: (counts[g] * (j + 1) / len(free) - done[g], g))
        row[c], done[g] = g, done[g] + 1
    return row


def array_labels():
    """The sense array's group of each place, rows bottom to top: the lower half drawn, the upper
    half its point reflection (row r, column c to row R-1-r, column C-1-c), so that every group
    shares the array's centre. MN2 sits in the middle column of the inner row; MN1 and the diode
    interleave with the stack there, the cascodes with the stack in the outer row."""
    inner = {"MN1": N_MN1 // 2, "MNB": N_MNB // 2}
    outer = {"MNC1": N_MN1 // 2, "MNC2": N_MN2 // 2}
    units = 2 * (N_MN1 + N_MN2) + N_MNB + N_STAGES * N_MF
    for g, n in {"MN1": N_MN1, "MN2": N_MN2, "MNB": N_MNB, "MF": N_STAGES * N_MF}.items():
        if n % 2:
            sys.exit(f"{g} has {n} units: the point-symmetric array needs an even count")
    if ARRAY_ROWS != 4 or units % ARRAY_ROWS:
        sys.exit(f"{units} units do not fill {ARRAY_ROWS} rows")
    cols = units // ARRAY_ROWS
    mf = N_STAGES * N_MF // 2
    mf_inner = cols - N_MN2 // 2 - sum(inner.values())
    inner["MF"], outer["MF"] = mf_inner, mf - mf_inner
    mid = (cols - 1) // 2
    row1 = interleave(inner, cols, {mid + k: "MN2" for k in range(N_MN2 // 2)})
    row0 = interleave(outer, cols, {})
    rows = [row0, row1]
    rows += [r[::-1] for r in rows[::-1]]
    return rows


def centroid_rows():
    """The sense array's devices, rows bottom to top, with their nets."""
    labels = array_labels()
    cols = len(labels[0])
    # stack units and diode units: pair by pair (a place and its reflection), from GND up
    order = defaultdict(list)
    for r in range(ARRAY_ROWS // 2):
        for c in range(cols):
            g = labels[r][c]
            if g in ("MF", "MNB"):
                order[g] += [(r, c), (ARRAY_ROWS - 1 - r, cols - 1 - c)]
    stage = {pos: 1 + i // N_MF for i, pos in enumerate(order["MF"])}
    diode = {pos: 1 + i for i, pos in enumerate(order["MNB"])}
    node = ["GND"] + [f"F{k}" for k in range(1, N_STAGES)] + ["INP"]
    dnode = ["GND"] + [f"D{k}" for k in range(1, N_MNB)] + ["NB"]
    rows = []
    for r, labs in enumerate(labels):
        row = []
        for c, g in enumerate(labs):
            name = f"{g}_{r}_{c}"
            if g == "MN1":
                row.append(mos(name, "nunit", ["GND", "M1"], "M1", "GND"))
            elif g == "MN2":
                row.append(mos(name, "nunit", ["GND", "M2"], "M1", "GND"))
            elif g == "MNC1":
                row.append(mos(name, "nunit", ["M1", "ISNS"], "ISNS", "GND"))
            elif g == "MNC2":
                row.append(mos(name, "nunit", ["M2", "INP"], "ISNS", "GND"))
            elif g == "MNB":
                k = diode[(r, c)]
                row.append(mos(f"MNB{k}_{r}_{c}", "nunit", [dnode[k - 1], dnode[k]], "NB", "GND"))
            else:
                s = stage[(r, c)]
                row.append(mos(f"MF{s}_{r}_{c}", "nunit", [node[s - 1], node[s]], "NB", "GND"))
        rows.append(row)
    return rows


def string():
    """R0 and R1 interdigitated from the one unit, dummies at both ends. R0's units sit
    symmetrically among R1's; the string is wired serpentine (each joint at the ends of both
    units on one side), VIN - R0 - N1 - R1 - INP."""
    n = N_R0 + N_R1
    half = [round((2 * k + 1) * n / (2 * N_R0) - 0.5) for k in range((N_R0 + 1) // 2)]
    r0 = sorted(set(half + [n - 1 - p for p in half]))
    if len(r0) != N_R0:
        sys.exit("R0 positions collide")
    units = [p for p in r0] + [p for p in range(n) if p not in r0]  # string order
    nodes = (["VIN"] + [f"RA{k}" for k in range(1, N_R0)] + ["N1"]
             + [f"RB{k}" for k in range(1, N_R1)] + ["INP"])
    ends = [("GND", "GND")] * NX
    for i, p in enumerate(units):
        prev, nxt = nodes[i], nodes[i + 1]
        ends[N_RDUMMY + p] = (prev, nxt) if i % 2 == 0 else (nxt, prev)
    return Device("R", "rstring", ends=ends, ring="GND")


def loads():
    """The cross-coupled load, each device in two halves: XA A B XB | XB B A XA."""
    kinds = {"MPXA": (["VIN", "A"], "B"), "MPA": (["VIN", "A"], "A"),
             "MPB": (["VIN", "B"], "B"), "MPXB": (["VIN", "B"], "A")}
    left = ["MPXA", "MPA", "MPB", "MPXB"]
    names = [f"{g}_a" for g in left] + [f"{g}_b" for g in left[::-1]]
    return [mos(n, "pload", kinds[n[:-2]][0], kinds[n[:-2]][1], "VIN") for n in names]


def floorplan():
    """Rows bottom to top, each row's devices left to right, and each row's channel order."""
    array = centroid_rows()
    quad_a = [mos("MNP_a", "npair", fingers(8, "TAIL", "A"), "INP", "GND"),
              mos("MNN_a", "npair", fingers(8, "TAIL", "B"), "VOUT", "GND"),
              mos("MNT", "ntail", fingers(3, "GND", "TAIL"), "NB", "GND")]
    quad_b = [mos("MNN_b", "npair", fingers(8, "TAIL", "B"), "VOUT", "GND"),
              mos("MNP_b", "npair", fingers(8, "TAIL", "A"), "INP", "GND"),
              mos("MD", "nsmall", ["GND", "D"], "D", "GND"),
              mos("MM", "nsmall", ["GND", "X"], "D", "GND"),
              mos("MNI", "ninv", ["GND", "DO"], "X", "GND")]
    pmos = loads() + [mos("MOA", "pcopy", ["VIN", "X"], "A", "VIN"),
                      mos("MOB", "pcopy", ["VIN", "D"], "B", "VIN"),
                      mos("MPI", "pinv", ["VIN", "DO"], "X", "VIN")]
    res = [string(), mos("MP3", "pswitch", fingers(8, "VIN", "N1"), "DO", "VIN"),
           mos("MPB1", "punit", ["VIN", "PBM"], "PB", "VIN"),
           mos("MPB2", "punit", ["PBM", "NB"], "PB", "VIN")]
    rows = [res] + array + [quad_a, quad_b, pmos]
    tracks = [STRING_TRACKS] + [ARRAY_TRACKS] * ARRAY_ROWS + [QUAD_A_TRACKS, QUAD_B_TRACKS, PMOS_TRACKS]
    return rows, tracks


def place(rows, geo):
    """Each row's devices left to right from x = 0, GAP apart."""
    for row in rows:
        place_row(row, geo, GAP)


def pins_of(rows, geo):
    """Every terminal as (channel, net, device, x, y in the device, up, metal1 rects in the
    device): a via1 at (x, y) whose metal2 stub goes up (or, for the string's lower ends, down)
    to channel ch. Channel 0 lies under the string, channel r+1 over row r."""
    pins = []

    for r, row in enumerate(rows):
        for d in row:
            g = geo[d.kind]
            ring = g["ring"]
            yr = (ring[1] + ring[3]) // 2
            if d.kind == "rstring":
                for (top, bot), tp, bt in zip(d.ends, g["tops"], g["bottoms"]):
                    pins.append((r + 1, top, d, (tp[0] + tp[2]) // 2, (tp[1] + tp[3]) // 2, True, []))
                    pins.append((0, bot, d, (bt[0] + bt[2]) // 2, (bt[1] + bt[3]) // 2, False, []))
                pins.append((0, d.ring, d, ring[2], yr, False, [square(ring[2], yr, PAD)]))
                continue
            strips = g["strips"]
            if len(strips) != len(d.strips):
                sys.exit(f"{d.name}: {len(strips)} contacts drawn, {len(d.strips)} nets given")
            for net, s in zip(d.strips, strips):
                xc = (s[0] + s[2]) // 2
                pins.append((r + 1, net, d, xc, s[3] - 38, True, [(xc - 26, s[3] - 76, xc + 26, s[3])]))
            bar = bound(g["gates"])
            yc = (bar[1] + bar[3]) // 2
            xg = g["outline"][0] - 80
            pins.append((r + 1, d.gate, d, xg, yc, True,
                         [(xg - PAD, bar[1], bar[2], bar[3]), square(xg, yc, PAD)]))
            pins.append((r + 1, d.ring, d, ring[2], yr, True, [square(ring[2], yr, PAD)]))
    return pins


def trunk_places(rows, geo):
    """Where each internal net that meets more than one channel has its metal4 trunk: A and B
    mirrored about the pair's centre line with TAIL on it; the sense array's nets about the
    array's centre; X and D over their second-stage devices; N1 over MP3's first drain."""
    quad_a = rows[1 + ARRAY_ROWS]
    pa, na = quad_a[0], quad_a[1]
    centre = (pa.x + geo[pa.kind]["outline"][2] + na.x + geo[na.kind]["outline"][0]) // 2
    places = {"TAIL": centre, "A": centre - 2 * UM, "B": centre + 2 * UM}
    arr = [d for row in rows[1:1 + ARRAY_ROWS] for d in row]
    mid = (min(d.x + geo[d.kind]["outline"][0] for d in arr)
           + max(d.x + geo[d.kind]["outline"][2] for d in arr)) // 2
    inner = ["M1", "M2", "D1"] + [f"F{k}" for k in range(1, N_STAGES)] + ["NB", "INP"]
    for k, net in enumerate(inner):
        places[net] = mid + (k + 1) // 2 * (-1) ** k * M4_PITCH * 2
    quad_b, pmos = rows[2 + ARRAY_ROWS], rows[3 + ARRAY_ROWS]
    by = {d.name: d for d in quad_b + pmos + rows[0]}
    for net, name in (("X", "MM"), ("D", "MD"), ("N1", "MP3")):
        d = by[name]
        places[net] = d.x + geo[d.kind]["outline"][2] + GAP // 2
    return places


def draw(out: Path, check: bool) -> None:
    work = workdir(out, CELL)
    # 1. one device of each kind, to read its contacts
    geo = protos(work, KINDS)
    rows, orders = floorplan()
    place(rows, geo)
    pins = pins_of(rows, geo)
    nch = len(rows) + 1
    order = [orders[0]] + orders      # channel 0, under the string, takes the string's order
    # the channels' nets, each on its own track
    nets = defaultdict(set)
    for ch, net, *_ in pins:
        nets[ch].add(net)
    for ch in range(nch):
        extra = nets[ch] - set(order[ch])
        if extra:
            sys.exit(f"channel {ch}: nets {sorted(extra)} have no track in the floorplan's order")
    slot = {(ch, n): k for ch in range(nch) for k, n in enumerate(m for m in order[ch] if m in nets[ch])}
    # stubs in one row must be apart
    id_row = {d.name: r for r, row in enumerate(rows) for d in row}
    by_row = defaultdict(list)
    for ch, net, d, x, _y, up, _ in pins:
        by_row[(id_row[d.name], up)].append((d.x + x, net))
    for key, xs in by_row.items():
        xs.sort()
        for (x0, n0), (x1, n1) in zip(xs, xs[1:]):
            if x1 - x0 < 2 * STUB + 40 and n0 != n1:
                sys.exit(f"row {key}: stubs of {n0} and {n1} at {x0} and {x1} are too close")
    # trunks: the ports on metal2 in the left margin, the other nets of several channels on metal4
    chans = defaultdict(set)
    for ch, net, *_ in pins:
        chans[net].add(ch)
    trunk_x = {n: -4 * UM - k * TRUNK_PITCH for k, n in enumerate(PORTS)}
    places = trunk_places(rows, geo)
    local_x = {}
    for net in sorted(n for n, c in chans.items() if len(c) > 1 and n not in PORTS):
        if net not in places:
            sys.exit(f"{net} meets channels {sorted(chans[net])} and the floorplan gives it no trunk")
        local_x[net] = places[net]
    for a in local_x:
        for b in local_x:
            share = min(max(chans[a]), max(chans[b])) >= max(min(chans[a]), min(chans[b]))
            if a < b and share and abs(local_x[a] - local_x[b]) < M4_PITCH:
                sys.exit(f"metal4 trunks of {a} and {b} meet")
    # tracks: one per net and channel, from its first pin to its last and to its trunk
    spans = defaultdict(lambda: [10 ** 9, -10 ** 9])
    for ch, net, d, x, *_ in pins:
        s = spans[(ch, net)]
        s[0], s[1] = min(s[0], d.x + x), max(s[1], d.x + x)
    for (ch, net), s in spans.items():
        for xt in (trunk_x.get(net), local_x.get(net)):
            if xt is not None:
                s[0], s[1] = min(s[0], xt), max(s[1], xt)
        s[0], s[1] = s[0] - 40, s[1] + 40
        if s[1] - s[0] < 200:
            s[1] = s[0] + 200
    # y: channel 0, row 0, channel 1, row 1, ...
    y = 0
    ch_base = [0] * nch
    for k in range(nch):
        ch_base[k] = y + MARGIN
        y = ch_base[k] + (max(1, len(nets[k])) - 1) * PITCH + MARGIN
        if k < len(rows):
            for d in rows[k]:
                d.y = y - geo[d.kind]["outline"][1]
            y += max(geo[d.kind]["outline"][3] - geo[d.kind]["outline"][1] for d in rows[k])
    height = y

    def track_y(ch, net):
        return ch_base[ch] + slot[(ch, net)] * PITCH

    # 2. the Tcl
    t = devices_tcl(CELL, [d for row in rows for d in row], KINDS, geo)
    paint = defaultdict(list)
    for ch, net, d, x, y0, up, m1 in pins:
        for r in m1:
            paint["metal1"].append((d.x + r[0], d.y + r[1], d.x + r[2], d.y + r[3]))
        x, y0, yl = d.x + x, d.y + y0, track_y(ch, net)
        paint["via1"].append((x - V1, y0 - V1, x + V1, y0 + V1))
        if up:
            paint["metal2"].append((x - STUB, y0 - V1 - 12, x + STUB, yl + TRACK))
        else:
            paint["metal2"].append((x - STUB, yl - TRACK, x + STUB, y0 + V1 + 12))
        paint["via2"].append((x - V2, yl - V2, x + V2, yl + V2))
    for (ch, net), s in spans.items():
        yl = track_y(ch, net)
        paint["metal3"].append((s[0], yl - TRACK, s[1], yl + TRACK))
        if net in trunk_x:
            xt = trunk_x[net]
            paint["via2"].append((xt - V2, yl - V2, xt + V2, yl + V2))
        if net in local_x:
            xt = local_x[net]
            paint["via3"].append((xt - V3, yl - V3, xt + V3, yl + V3))
    for net, xt in local_x.items():
        ys = [track_y(ch, n) for (ch, n) in spans if n == net]
        paint["metal4"].append((xt - M4, min(ys) - M4, xt + M4, max(ys) + M4))
    labels = []
    for net, xt in trunk_x.items():
        ys = [track_y(ch, n) for (ch, n) in spans if n == net]
        rect = trunk_rect(xt, ys, STUB, TRACK)
        paint["metal2"].append(rect)
        labels.append((net, rect))
    t += paint_tcl(paint, ("metal1", "metal2", "metal3", "metal4", "via1", "via2", "via3"))
    t += ports_tcl([(net, "metal2", r) for net, r in labels])
    want = [d.name for row in rows for d in row]
    write_cell(out, CELL, t, want, check)
    width = (max(d.x + geo[d.kind]["outline"][2] for row in rows for d in row)
             - min(trunk_x.values()) + STUB) / UM
    print(f"{CELL}: {len(want)} device cells, {width:.1f} x {height / UM:.1f} um, "
          f"{out / (CELL + '.gds')}")


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "layout"))
    ap.add_argument("--check", action="store_true", help="print Magic's full DRC count")
    args = ap.parse_args()
    draw(Path(args.out).resolve(), args.check)


if __name__ == "__main__":
    main()
