#!/usr/bin/env python3
"""Draws dropout_detector (cells/dropout_detector.spice) in Magic from the kit's device generators.

    python3 layout/dropout_detector.py [--out build/layout] [--check]

Magic runs twice in batch. The first run draws one device of each kind, so that the script can
read where each generator puts its contacts; the second places every device and wires the cell,
then writes build/layout/dropout_detector/dropout_detector.mag (with its device cells) and
build/layout/dropout_detector.gds.
--check adds Magic's full DRC count to the second run's output.

Floorplan, bottom to top: the R0/R1 string (with MP3 beside it), the sense mirror in two rows,
the comparator pair as a cross-quad in two rows (with the tail, the second stage's NMOS and the
inverter's NMOS beside it), the PMOS row (loads, second stage, inverter). Above each row is a
wiring channel: every device terminal is brought up on metal2 to a metal3 track of its net in the
channel above its row (the string's lower ends go down to a channel of their own). Each port has
a metal2 trunk in the left margin, labelled there; any other net met in more than one channel has
a metal4 trunk among its own devices. Every guard ring
is a tap of the device's body net: GND for the NMOS and the string, VIN for the PMOS.
"""
from __future__ import annotations

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import NFET, PFET, RES, UM, bound, fingers, mos, protos, workdir, write_cell, Device  # noqa: E402

# COUNTS: the placement follows from this table.
N_MN1 = 10      # sense mirror MN1, unit fingers (w=2 l=2)
N_MN2 = 2       # MN2 unit fingers: the string carries N_MN2/N_MN1 of ISNS
N_STAGES = 6    # fixed-share stack MF1..MF6, in series
N_MF = 3        # unit fingers of each stack stage
N_R0 = 2        # R0 units (hysteresis)
N_R1 = 10       # R1 units (threshold)
N_RDUMMY = 1    # dummy resistors at each end of the string, both ends at GND

ROOT = Path(__file__).resolve().parents[1]
CELL = "dropout_detector"
PORTS = ["VIN", "GND", "VOUT", "ISNS", "NB", "DO"]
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
    "pload": (PFET, f"w 10 l 2.5 nf 1 {MOS_OPTS}"),
    "pcopy": (PFET, f"w 1.25 l 2.5 nf 1 {MOS_OPTS}"),
    "pinv": (PFET, f"w 4 l 0.5 nf 1 {MOS_OPTS}"),
    "rstring": (RES, f"w 1.41 l 5.52 nx {NX} viagb 100"),
}

GAP = 2 * UM          # between device outlines in a row
MARGIN = 1 * UM       # from a row to the first or last track of a channel
PITCH = 1 * UM        # track pitch; tracks are metal3, 0.4 um wide
TRACK = 40            # half width of a track
STUB = 30             # half width of a metal2 stub or trunk
TRUNK_PITCH = 160
V1 = 26               # half size of a via1 tile (0.26 um)
V2 = 28               # half size of a via2 tile (0.28 um)
V3 = 32               # half size of a via3 tile (0.32 um)
M4 = 40               # half width of a metal4 trunk
M4_PITCH = 200
PAD = 32              # half size of a metal1 landing pad


def centroid_rows():
    """The sense mirror's units in two rows, point-symmetric about the array's centre: each
    group's units come in pairs (row 0, column c) and (row 1, column n-1-c), so MN1, MN2 and the
    stack share one centroid. MN2 takes the middle columns; MN1 and the stack interleave."""
    groups = {"MN1": N_MN1, "MN2": N_MN2, "MF": N_STAGES * N_MF}
    for g, n in groups.items():
        if n % 2:
            sys.exit(f"{g} has {n} units: the two-row common centroid needs an even count")
    cols = sum(groups.values()) // 2
    row0 = [None] * cols
    mid = (cols - N_MN2 // 2) // 2
    for c in range(mid, mid + N_MN2 // 2):
        row0[c] = "MN2"
    free = [c for c in range(cols) if row0[c] is None]
    share = {"MN1": N_MN1 // 2, "MF": N_STAGES * N_MF // 2}
    done = {g: 0 for g in share}
    for j, c in enumerate(free):
        g = max(share, key=lambda g: (share[g] * (j + 1) / len(free) - done[g], g))
        row0[c], done[g] = g, done[g] + 1
    row1 = row0[::-1]
    # stack units: pair by pair, stage by stage from GND up
    order = []
    for c in range(cols):
        if row0[c] == "MF":
            order += [(0, c), (1, cols - 1 - c)]
    stage = {pos: 1 + i // N_MF for i, pos in enumerate(order)}
    node = ["GND"] + [f"F{k}" for k in range(1, N_STAGES)] + ["INP"]
    rows = []
    for r, labels in enumerate((row0, row1)):
        row = []
        for c, g in enumerate(labels):
            name = f"{g}_{r}_{c}"
            if g == "MN1":
                row.append(mos(name, "nunit", ["GND", "ISNS"], "ISNS", "GND"))
            elif g == "MN2":
                row.append(mos(name, "nunit", ["GND", "INP"], "ISNS", "GND"))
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


def floorplan():
    """Rows bottom to top; each row's devices left to right."""
    mirror = centroid_rows()
    quad_a = [mos("MNP_a", "npair", fingers(8, "TAIL", "A"), "INP", "GND"),
              mos("MNN_a", "npair", fingers(8, "TAIL", "B"), "VOUT", "GND"),
              mos("MNT", "ntail", fingers(3, "GND", "TAIL"), "NB", "GND")]
    quad_b = [mos("MNN_b", "npair", fingers(8, "TAIL", "B"), "VOUT", "GND"),
              mos("MNP_b", "npair", fingers(8, "TAIL", "A"), "INP", "GND"),
              mos("MD", "nsmall", ["GND", "D"], "D", "GND"),
              mos("MM", "nsmall", ["GND", "X"], "D", "GND"),
              mos("MNI", "ninv", ["GND", "DO"], "X", "GND")]
    pmos = [mos("MPXA", "pload", ["VIN", "A"], "B", "VIN"),
            mos("MPA", "pload", ["VIN", "A"], "A", "VIN"),
            mos("MPB", "pload", ["VIN", "B"], "B", "VIN"),
            mos("MPXB", "pload", ["VIN", "B"], "A", "VIN"),
            mos("MOA", "pcopy", ["VIN", "X"], "A", "VIN"),
            mos("MOB", "pcopy", ["VIN", "D"], "B", "VIN"),
            mos("MPI", "pinv", ["VIN", "DO"], "X", "VIN")]
    res = [string(), mos("MP3", "pswitch", fingers(8, "VIN", "N1"), "DO", "VIN")]
    return [res, mirror[1], mirror[0], quad_a, quad_b, pmos]


def tcl_box(r):
    return f"box {r[0]} {r[1]} {r[2]} {r[3]}"


def draw(out: Path, check: bool) -> None:
    work = workdir(out, CELL)
    # 1. one device of each kind, to read its contacts
    geo = protos(work, KINDS)

    rows = floorplan()
    # 2. rows left to right; every terminal a pin whose stub goes to a channel
    for row in rows:
        x = 0
        for d in row:
            o = geo[d.kind]["outline"]
            d.x = x - o[0]
            x = d.x + o[2] + GAP
    pins = []          # (channel, net, device, x, y in the device, up, metal1 rects in the device)

    def pin(ch, net, d, x, y, up, m1=()):
        """A via1 at (x, y) on metal1 of device d, its metal2 stub going to channel ch."""
        pins.append((ch, net, d, x, y, up, list(m1)))

    def square(x, y, h):
        return (x - h, y - h, x + h, y + h)

    # channel 0 is under the string, channel r+1 over row r
    for r, row in enumerate(rows):
        for d in row:
            g = geo[d.kind]
            ring = g["ring"]
            yr = (ring[1] + ring[3]) // 2
            if d.kind == "rstring":
                for (top, bot), tp, bt in zip(d.ends, g["tops"], g["bottoms"]):
                    xt, yt = (tp[0] + tp[2]) // 2, (tp[1] + tp[3]) // 2
                    xb, yb = (bt[0] + bt[2]) // 2, (bt[1] + bt[3]) // 2
                    pin(r + 1, top, d, xt, yt, True)
                    pin(0, bot, d, xb, yb, False)
                pin(0, d.ring, d, ring[2], yr, False, [square(ring[2], yr, PAD)])
                continue
            strips = g["strips"]
            if len(strips) != len(d.strips):
                sys.exit(f"{d.name}: {len(strips)} contacts drawn, {len(d.strips)} nets given")
            for net, s in zip(d.strips, strips):
                xc = (s[0] + s[2]) // 2
                pin(r + 1, net, d, xc, s[3] - 38, True, [(xc - 26, s[3] - 76, xc + 26, s[3])])
            bar = bound(g["gates"])
            yc = (bar[1] + bar[3]) // 2
            xg = g["outline"][0] - 80
            pin(r + 1, d.gate, d, xg, yc, True,
                [(xg - PAD, bar[1], bar[2], bar[3]), square(xg, yc, PAD)])
            pin(r + 1, d.ring, d, ring[2], yr, True, [square(ring[2], yr, PAD)])
    nch = len(rows) + 1
    id_row = {d.name: r for r, row in enumerate(rows) for d in row}
    # stubs in one row must be apart
    by_row = defaultdict(list)
    for ch, net, d, x, _y, up, _ in pins:
        by_row[(id_row[d.name], up)].append((d.x + x, net))
    for key, xs in by_row.items():
        xs.sort()
        for (x0, n0), (x1, n1) in zip(xs, xs[1:]):
            if x1 - x0 < 2 * STUB + 40 and n0 != n1:
                sys.exit(f"row {key}: stubs of {n0} and {n1} at {x0} and {x1} are too close")
    # trunks: the ports on metal2 in the left margin; every other net met in more than one
    # channel on metal4 among its own pins (its median pin), moved aside from a trunk that
    # spans the same channels
    chans, xs = defaultdict(set), defaultdict(list)
    for ch, net, d, x, *_ in pins:
        chans[net].add(ch)
        xs[net].append(d.x + x)
    trunk_x = {n: -4 * UM - k * TRUNK_PITCH for k, n in enumerate(PORTS)}
    local_x = {}
    for net in sorted(n for n, c in chans.items() if len(c) > 1 and n not in PORTS):
        lo, hi = min(chans[net]), max(chans[net])
        taken = [x for n, x in local_x.items() if min(chans[n]) <= hi and max(chans[n]) >= lo]
        x = sorted(xs[net])[len(xs[net]) // 2]
        for k in range(200):
            xk = x + (k + 1) // 2 * (-1) ** k * M4_PITCH
            if all(abs(xk - t) >= M4_PITCH for t in taken):
                local_x[net] = xk
                break
    # tracks: one per net and channel, reaching its trunk, packed into lanes left to right
    spans = defaultdict(lambda: [10 ** 9, -10 ** 9])
    for ch, net, d, x, *_ in pins:
        x = d.x + x
        s = spans[(ch, net)]
        s[0], s[1] = min(s[0], x), max(s[1], x)
    for (ch, net), s in spans.items():
        if net in trunk_x:
            s[0] = min(s[0], trunk_x[net])
        if net in local_x:
            s[0], s[1] = min(s[0], local_x[net]), max(s[1], local_x[net])
        s[0], s[1] = s[0] - 40, s[1] + 40
        if s[1] - s[0] < 200:
            s[1] = s[0] + 200
    lane = {}
    nlanes = [0] * nch
    for ch in range(nch):
        ends = []
        for (c, net), s in sorted(spans.items(), key=lambda kv: (kv[1][0], kv[0][1])):
            if c != ch:
                continue
            for k, e in enumerate(ends):
                if e + 100 < s[0]:
                    ends[k], lane[(ch, net)] = s[1], k
                    break
            else:
                ends.append(s[1])
                lane[(ch, net)] = len(ends) - 1
        nlanes[ch] = max(1, len(ends))
    # y: channel 0, row 0, channel 1, row 1, ...
    y = 0
    ch_base = [0] * nch
    for k in range(nch):
        ch_base[k] = y + MARGIN
        y = ch_base[k] + (nlanes[k] - 1) * PITCH + MARGIN
        if k < len(rows):
            for d in rows[k]:
                d.y = y - geo[d.kind]["outline"][1]
            y += max(geo[d.kind]["outline"][3] - geo[d.kind]["outline"][1] for d in rows[k])
    height = y

    def lane_y(ch, net):
        return ch_base[ch] + lane[(ch, net)] * PITCH

    # 3. the Tcl
    t = ["snap internal", f"load {CELL}", "drc off"]
    for row in rows:
        for d in row:
            gen, params = KINDS[d.kind]
            f = geo[d.kind]["fixed"]
            t += [f"box {d.x + f[0]} {d.y + f[1]} {d.x + f[0]} {d.y + f[1]}",
                  f"magic::gencell {gen} {d.name} {params}"]
    t += [f"load {CELL}"]
    paint = defaultdict(list)
    for ch, net, d, x, y0, up, m1 in pins:
        for r in m1:
            paint["metal1"].append((d.x + r[0], d.y + r[1], d.x + r[2], d.y + r[3]))
        x, y0, yl = d.x + x, d.y + y0, lane_y(ch, net)
        paint["via1"].append(square(x, y0, V1))
        if up:
            paint["metal2"].append((x - STUB, y0 - V1 - 12, x + STUB, yl + TRACK))
        else:
            paint["metal2"].append((x - STUB, yl - TRACK, x + STUB, y0 + V1 + 12))
        paint["via2"].append(square(x, yl, V2))
    for (ch, net), s in spans.items():
        yl = lane_y(ch, net)
        paint["metal3"].append((s[0], yl - TRACK, s[1], yl + TRACK))
        if net in trunk_x:
            paint["via2"].append(square(trunk_x[net], yl, V2))
        if net in local_x:
            paint["via3"].append(square(local_x[net], yl, V3))
    for net, xt in local_x.items():
        ys = [lane_y(ch, n) for (ch, n) in spans if n == net]
        paint["metal4"].append((xt - M4, min(ys) - M4, xt + M4, max(ys) + M4))
    labels = []
    for net, xt in trunk_x.items():
        ys = [lane_y(ch, n) for (ch, n) in spans if n == net]
        lo, hi = min(ys) - TRACK, max(ys) + TRACK
        if hi - lo < 400:
            hi = lo + 400
        paint["metal2"].append((xt - STUB, lo, xt + STUB, hi))
        if net in PORTS:
            labels.append((net, (xt - STUB, lo, xt + STUB, hi)))
    for layer in ("metal1", "metal2", "metal3", "metal4", "via1", "via2", "via3"):
        for r in paint[layer]:
            t += [tcl_box(r), f"paint {layer}"]
    for k, (net, r) in enumerate(labels, 1):
        t += [tcl_box(r), f"label {net} c metal2", f"port make {k}"]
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
