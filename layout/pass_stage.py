#!/usr/bin/env python3
"""Draws pass_stage (cells/pass_stage.spice) in Magic from the kit's device generators.

    python3 layout/pass_stage.py [--out build/layout] [--check] [--straps]

Magic runs twice in batch, as for the detector: one device of each kind first, to read where the
generator puts its contacts, then the placement and the straps, which write
build/layout/pass_stage/pass_stage.mag (with its device cells) and build/layout/pass_stage.gds.
--check adds Magic's full DRC count; --straps prints the straps' metal resistance and exits.

Floorplan. The pass array is ROWS rows of 3 um fingers (the replicas' finger, so every finger of
MP, MR, MRC and MZ falls in one model bin and shifts alike at the corners). The two middle rows
hold the replicas: each of MR and MRC is two fingers, one in each middle row, at positions that are
point-symmetric about the array's centre, and MZ is two halves placed the same way, so all four
devices share the array's centroid. Each row ends in a dummy cell (gate, source and drain on VIN).
The cascodes MC and MCC lie in a band between the two middle rows, at the centre, between the
replica fingers; each replica's drain strip runs straight to its lane in the band. The clamp's
diode NCD, an NMOS, sits under the array, out of its n-wells.

Straps. Every source strip rises on metal2 to its row's VIN strap (metal3) above the row; every
drain strip falls to its row's VOUT strap (metal3) below it; MZ's drain strips pass under the VOUT
strap to their own line (X), and MR's and MRC's run to their lanes in the band. The straps join
metal4 combs: VIN's fingers hang from a bar above the array, VOUT's rise from a bar below it,
interleaved. Gates join a GATE line (metal3) over each row. Every other net reaches a metal2
trunk in the left margin; the ports are labelled on the bars (VIN, VOUT) and on the trunks.
"""
from __future__ import annotations

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (NFET, PFET, UM, bound, devices_tcl, fingers, mos, paint_tcl,  # noqa: E402
                 place_row, ports_tcl, protos, square, tcl_box, workdir, write_cell)

ROOT = Path(__file__).resolve().parents[1]
CELL = "pass_stage"
PORTS = ["VIN", "GND", "GATE", "VOUT", "Y", "DR", "ISNS", "K", "X"]

# COUNTS: the placement follows from this table (every finger w=3 l=0.5).
N_MP = 2000       # pass fingers: 6 mm of channel
N_REP = 2         # fingers of each of MR and MRC: 6 um, 1:1000 of MP
N_MZ = 200        # wind-up replica MZ: 1:10 of MP
ROWS = 10         # rows of the pass array
N_MID = 48        # MP fingers in each of the four MP cells of the two middle rows
N_DUM = 2         # fingers of the dummy cell at each end of a row
I_MAX = 0.150     # the straps carry the short-circuit limit, A
I_PATH = 0.050    # the rated load, A: the dropout row's current

# The kit's metal (sky130_fd_sc_hd technology LEF, sky130_fd_sc_hd__nom.tlef and __max.tlef):
# DC current density (average, Tj 90 C) in mA per um of width, and sheet resistance in ohm/sq.
J_MA_UM = {"metal1": 2.8, "metal2": 2.8, "metal3": 6.8, "metal4": 6.8}
# Sheet resistance (ohm/sq) and via resistance (ohm per cut), nominal and the kit's high corner.
RSQ = {"nom": {"metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047},
       "max": {"metal1": 0.145, "metal2": 0.145, "metal3": 0.056, "metal4": 0.056}}
R_VIA = {"nom": {"via1": 4.5, "via2": 3.41, "via3": 3.41},
         "max": {"via1": 15.0, "via2": 8.0, "via3": 8.0}}
J_VIA_MA = {"via1": 0.29, "via2": 0.48, "via3": 0.48}     # mA per cut
# cut size, spacing and metal enclosure of Magic's via arrays (um), sky130A.tech
CUT = {"via1": (0.15, 0.17, 0.055), "via2": (0.2, 0.2, 0.04), "via3": (0.2, 0.2, 0.065)}


def cuts(via: str, w_um: float, h_um: float) -> int:
    """Cuts Magic puts in a via area of w x h um."""
    c, sp, enc = CUT[via]
    n = lambda d: max(1, int((d - 2 * enc + sp) // (c + sp)))   # noqa: E731
    return n(w_um) * n(h_um)

MOS_OPTS = "botc 0 viagb 100 viagt 100"   # gate contacts on top; metal1 on the ring's top and bottom
KINDS = {
    "pass": (PFET, f"w 3 l 0.5 nf {(N_MP - 4 * N_MID) // (ROWS - 2)} {MOS_OPTS}"),
    "pmid": (PFET, f"w 3 l 0.5 nf {N_MID} {MOS_OPTS}"),
    "mz": (PFET, f"w 3 l 0.5 nf {N_MZ // 2} {MOS_OPTS}"),
    "rep": (PFET, f"w 3 l 0.5 nf 1 {MOS_OPTS}"),       # one replica finger
    "dum": (PFET, f"w 3 l 0.5 nf {N_DUM} {MOS_OPTS}"),
    "casc": (PFET, f"w 6 l 0.5 nf 8 {MOS_OPTS}"),
    "ncd": (NFET, f"w 2 l 2 nf 5 {MOS_OPTS}"),
}

GAP = 2 * UM          # between device outlines in a row (n-wells on VIN)
WELL_GAP = 4 * UM     # around the cascodes' own n-wells
V1, V2, V3 = 26, 28, 32
STRIP = 26            # half width of a strip's metal1/metal2
PAD = 32
LINE = 40             # half width of a signal line (metal3, 0.4 um)
LINE_PITCH = 1 * UM
W_STRAP = 2 * UM      # VIN and VOUT straps, metal3
W_COMB = 8 * UM       # metal4 comb fingers: 2 um apart, VIN and VOUT alternating
COMB_PITCH = 20 * UM  # between a VIN finger and the next VIN finger
TRUNK = 30            # half width of a margin trunk (metal2)
TRUNK_PITCH = 160


def bar_width(amps: float, layer: str) -> int:
    """Width (internal units) that carries amps at the kit's DC current density."""
    return int(-(-amps * 1e3 / J_MA_UM[layer] * UM // 10)) * 10


W_BAR = bar_width(I_MAX, "metal4")


def rows():
    """The pass array, bottom to top: each row is a list of devices left to right. The two middle
    rows are each other's image through the array's centre (order and strips reversed)."""
    n_pass = (N_MP - 4 * N_MID) // (ROWS - 2)
    if n_pass * (ROWS - 2) + 4 * N_MID != N_MP or n_pass % 2 or N_MID % 2:
        sys.exit("pass fingers do not divide into the rows with VIN outer strips")

    def dummy(name):
        return mos(name, "dum", ["VIN"] * (N_DUM + 1), "VIN", "VIN")

    out = []
    for r in range(ROWS):
        if r == ROWS // 2 - 1:
            row = [dummy(f"DUM_{r}_0"),
                   mos(f"MP_{r}_0", "pmid", fingers(N_MID, "VIN", "VOUT"), "GATE", "VIN"),
                   mos("MZ_a", "mz", fingers(N_MZ // 2, "VIN", "X"), "GATE", "VIN"),
                   mos("MR_a", "rep", ["VIN", "DR"], "GATE", "VIN"),
                   mos("MRC_a", "rep", ["VIN", "DC"], "GATE", "VIN"),
                   mos(f"MP_{r}_1", "pmid", fingers(N_MID, "VIN", "VOUT"), "GATE", "VIN"),
                   dummy(f"DUM_{r}_1")]
            mirror = []
            for d in reversed(row):
                name = d.name.replace("_a", "_b").replace(f"_{r}_", f"_{r + 1}_")
                mirror.append(mos(name, d.kind, list(reversed(d.strips)), d.gate, d.ring))
            out += [row, mirror]
        elif r == ROWS // 2:
            continue
        else:
            out.append([dummy(f"DUM_{r}_0"),
                        mos(f"MP_{r}", "pass", fingers(n_pass, "VIN", "VOUT"), "GATE", "VIN"),
                        dummy(f"DUM_{r}_1")])
    return out


def band_row():
    """Between the two middle rows, centred between the replicas' fingers: the cascodes, each in
    an n-well of its own on its source."""
    return [mos("MC", "casc", fingers(8, "DR", "ISNS"), "Y", "DR"),
            mos("MCC", "casc", fingers(8, "DC", "K"), "Y", "DC")]


def side_row():
    """Under the array: the clamp's diode (an NMOS, kept out of the PMOS array's n-wells)."""
    return [mos("NCD", "ncd", fingers(5, "GND", "K"), "K", "GND")]


BAND_NETS = ("DR", "DC")    # the replicas' drains: straight to the band's lanes, not to a row's lines


def comb_drop(taps_um):
    """A comb finger fed from its bar and tapped by the rows' straps at taps_um (um from the bar),
    each tap taking an equal share of the current: the mean drop over the taps per ampere and per
    ohm/um of the finger's metal (um). Evenly spaced taps from the bar give about a third of the
    finger's length; the cascodes' band, a stretch with no tap, counts in full for the rows beyond it."""
    d = sorted(taps_um)
    n = len(d)
    drop, at, prev = 0.0, 0.0, 0.0
    for k, x in enumerate(d):
        at += (x - prev) * (n - k) / n       # the segment before tap k carries the n - k taps beyond
        drop += at
        prev = x
    return drop / n


def strap_resistance(geo_rows, taps_um, corner):
    """The metal resistance (ohm) of VIN and of VOUT from its bar to the fingers, with the load
    current spread evenly over the fingers: the mean drop over the fingers per ampere. A comb
    finger is counted tap by tap (comb_drop); each other piece is a line fed from its ends and
    tapped evenly along it, whose resistance to its taps is a third of its end-to-end value;
    parallel pieces divide it. Returns {piece: ohm} for one net."""
    n_rows, n_fingers_row, comb = geo_rows
    rsq, rvia = RSQ[corner], R_VIA[corner]
    r = {}
    # bar: the port is the whole bar (the level above joins it along its length); a finger of the
    # comb takes its share from the bar's width directly above it: no length along the bar
    r["bar"] = 0.0
    # comb fingers: from the bar, tapped by every row's strap
    r["comb"] = rsq["metal4"] / (W_COMB / UM) * comb_drop(taps_um) / comb
    # straps: each strap piece between two comb fingers of its net is fed from both ends
    seg = COMB_PITCH / UM
    pieces = n_rows * comb
    r["strap"] = rsq["metal3"] * (seg / 2) / (W_STRAP / UM) / 3 / 2 / pieces
    # the strips: metal2 from the strap to the device, then the finger's own metal1 strip (3 um,
    # tapped along it), one strip for two fingers
    strips = n_rows * n_fingers_row / 2
    r["strip"] = (rsq["metal2"] * 4.5 / (2 * STRIP / UM) + rsq["metal1"] * 3 / (2 * STRIP / UM) / 3) / strips
    # vias: one via2 per strip at its strap, a via1 column along the strip, one via3 area where a
    # comb finger crosses a strap of its net
    n1 = cuts("via1", 2 * STRIP / UM, 2.88)
    n3 = cuts("via3", (W_COMB - 40) / UM, (W_STRAP - 40) / UM)
    r["via"] = (rvia["via2"] / cuts("via2", 2 * V2 / UM, 2 * V2 / UM) / strips
                + rvia["via1"] / n1 / strips + rvia["via3"] / n3 / pieces)
    return r


def current_density(n_rows, n_fingers_row, comb):
    """Each piece's largest current at I_MAX against what the kit allows it (mA, mA); the
    fingers share I_MAX evenly."""
    i_row = I_MAX * 1e3 / n_rows
    i_strip = 2 * I_MAX * 1e3 / (n_rows * n_fingers_row)
    seg = COMB_PITCH / UM / 2             # a strap piece is fed from both ends
    return {
        "bar": (I_MAX * 1e3, J_MA_UM["metal4"] * W_BAR / UM),
        "comb": (I_MAX * 1e3 / comb, J_MA_UM["metal4"] * W_COMB / UM),
        "strap": (i_row * seg / (n_fingers_row * 0.79) / 2, J_MA_UM["metal3"] * W_STRAP / UM),
        "strip": (i_strip, J_MA_UM["metal2"] * 2 * STRIP / UM),
        "via1": (i_strip, J_VIA_MA["via1"] * cuts("via1", 2 * STRIP / UM, 2.88)),
        "via2": (i_strip, J_VIA_MA["via2"] * cuts("via2", 2 * V2 / UM, 2 * V2 / UM)),
        "via3": (i_row / comb, J_VIA_MA["via3"] * cuts("via3", (W_COMB - 40) / UM, (W_STRAP - 40) / UM)),
    }


def draw(out: Path, check: bool, report_straps: bool) -> None:
    array = rows()
    band = band_row()
    side = side_row()
    work = workdir(out, CELL)
    geo = protos(work, KINDS)
    pitch = geo["pass"]["strips"][1][0] - geo["pass"]["strips"][0][0]

    # 1. x: rows left to right, each row centred on the widest
    widths = [place_row(row, geo, GAP) for row in array]
    width = max(widths)
    for row, w in zip(array, widths):
        shift = (width - w) // 2
        for d in row:
            d.x += shift
    side_w = place_row(side, geo, WELL_GAP)
    for d in side:
        d.x += (width - side_w) // 2
    band_w = place_row(band, geo, WELL_GAP)
    for d in band:
        d.x += (width - band_w) // 2
    lo_mid = ROWS // 2 - 1       # the lower middle row; the band lies above it
    reps = [d for r in (lo_mid, lo_mid + 1) for d in array[r] if d.kind == "rep"]
    b0 = min(d.x + geo[d.kind]["outline"][0] for d in band)
    b1 = max(d.x + geo[d.kind]["outline"][2] for d in band)
    if any(b0 - WELL_GAP < d.x + geo[d.kind]["outline"][2] and d.x + geo[d.kind]["outline"][0]
           < b1 + WELL_GAP for d in reps):
        sys.exit("the cascodes' band overlaps a replica finger's strips in x")

    # 2. y: bottom to top. Below each array row: its VOUT strap and its replica lines; above it:
    # its GATE line, then its VIN strap.
    cell_h = geo["pass"]["outline"][3] - geo["pass"]["outline"][1]
    lines_of = []
    for row in array:
        nets = []
        for d in row:
            for n in d.strips:
                if n not in ("VIN", "VOUT") + BAND_NETS and n not in nets:
                    nets.append(n)
        lines_of.append(nets)
    y = 0
    side_ch = []        # the side channel's lanes (y), under the side row
    side_nets = ["GND", "K"]
    for k, n in enumerate(side_nets):
        side_ch.append((n, y + UM + k * LINE_PITCH))
    y = side_ch[-1][1] + 2 * UM
    side_h = max(geo[d.kind]["outline"][3] - geo[d.kind]["outline"][1] for d in side)
    for d in side:
        d.y = y - geo[d.kind]["outline"][1]
    y += side_h + 2 * UM
    vout_bar = (y, y + W_BAR)
    y += W_BAR + UM
    straps = {}          # (row, net) -> y centre of its strap or line
    band_ch = []         # the band's lanes (y), under the cascodes
    band_nets = ["DC", "DR", "K", "Y", "ISNS"]   # the replicas' drains lowest: row 4's rise to them
    for r, row in enumerate(array):
        straps[(r, "VOUT")] = y + W_STRAP // 2
        y += W_STRAP + UM
        for k, n in enumerate(reversed(lines_of[r])):
            straps[(r, n)] = y + k * LINE_PITCH
        if lines_of[r]:
            y += len(lines_of[r]) * LINE_PITCH
        y += UM // 2
        for d in row:
            d.y = y - geo[d.kind]["outline"][1]
        y += cell_h + UM // 2
        straps[(r, "GATE")] = y + LINE
        y += 2 * LINE + UM
        straps[(r, "VIN")] = y + W_STRAP // 2
        y += W_STRAP + UM
        if r == lo_mid:
            # the band: its lanes (metal3), then the cascodes, each terminal down to its lane
            y += WELL_GAP // 2
            for k, n in enumerate(band_nets):
                band_ch.append((n, y + k * LINE_PITCH))
            y = band_ch[-1][1] + 2 * UM
            band_h = max(geo[d.kind]["outline"][3] - geo[d.kind]["outline"][1] for d in band)
            for d in band:
                d.y = y - geo[d.kind]["outline"][1]
            y += band_h + WELL_GAP
    vin_bar = (y, y + W_BAR)
    height = y + W_BAR

    # 3. paint
    band_lane = dict(band_ch)
    paint = defaultdict(list)
    spans = defaultdict(lambda: [10 ** 9, -10 ** 9])    # (row, net) -> x extent of its strap/line

    def reach(key, x):
        s = spans[key]
        s[0], s[1] = min(s[0], x), max(s[1], x)

    def via1(x, y):
        """A via1 with metal1 past it on two sides (via.5a)."""
        paint["metal1"].append((x - V1, y - V1 - 6, x + V1, y + V1 + 6))
        paint["via1"].append(square(x, y, V1))

    def via2(x, y):
        """A via2 with metal2 past it on two sides (via2.4a)."""
        paint["metal2"].append((x - PAD, y - V2 - 12, x + PAD, y + V2 + 12))
        paint["via2"].append(square(x, y, V2))

    for r, row in enumerate(array):
        for d in row:
            g = geo[d.kind]
            ox, oy = d.x, d.y
            strips = g["strips"]
            if len(strips) != len(d.strips):
                sys.exit(f"{d.name}: {len(strips)} contacts drawn, {len(d.strips)} nets given")
            bar = bound(g["gates"])
            ring_b = g["ring"]
            top_ring_y = -ring_b[1] - (ring_b[3] - ring_b[1]) // 2   # the ring is symmetric in y
            # the gate bar across every finger's gate contact
            yb = oy + (bar[1] + bar[3]) // 2
            if d.gate == "VIN":
                # a dummy's bar, wide enough to take a via1 at each inner strip
                paint["metal1"].append((ox + bar[0], yb - V1 - 6, ox + bar[2], yb + V1 + 6))
            else:
                paint["metal1"].append((ox + bar[0], oy + bar[1], ox + bar[2], oy + bar[3]))
            for i, (net, s) in enumerate(zip(d.strips, strips)):
                xc = ox + (s[0] + s[2]) // 2
                lo, hi = oy + s[1], oy + s[3]
                paint["metal1"].append((xc - STRIP, lo, xc + STRIP, hi))
                paint["via1"].append((xc - STRIP, lo + 6, xc + STRIP, hi - 6))
                ys = band_lane[net] if net in BAND_NETS else straps[(r, net)]
                if net == "VIN":
                    paint["metal2"].append((xc - STRIP, lo, xc + STRIP, ys + V2))
                    # the ring's top side (metal1) joins the source strip
                    via1(xc, oy + top_ring_y)
                    if d.gate == "VIN" and 0 < i < len(strips) - 1:
                        paint["via1"].append(square(xc, yb, V1))   # the dummy's gate on VIN
                elif ys > hi:
                    # a lower middle row's replica drain, up to the band over it
                    paint["metal2"].append((xc - STRIP, lo, xc + STRIP, ys + V2))
                else:
                    paint["metal2"].append((xc - STRIP, ys - V2, xc + STRIP, hi))
                via2(xc, ys)
                reach(("band", net) if net in BAND_NETS else (r, net), xc)
            if d.gate != "VIN":
                # the gate bar out past the cell's left side, up on metal2 to the GATE line
                xg = ox + g["outline"][0] - 80
                yc = oy + (bar[1] + bar[3]) // 2
                yl = straps[(r, "GATE")]
                paint["metal1"].append((xg - PAD, oy + bar[1], ox + bar[0], oy + bar[3]))
                paint["metal1"].append(square(xg, yc, PAD))
                via1(xg, yc)
                paint["metal2"].append((xg - TRUNK, yc - PAD, xg + TRUNK, yl + PAD))
                via2(xg, yl)
                reach((r, "GATE"), xg)

    # the side row and the band: every terminal down on metal2 to its lane under the row
    lane = dict(side_ch)
    for group, lanes, devs in (("side", lane, side), ("band", band_lane, band)):
        for d in devs:
            g = geo[d.kind]
            ox, oy = d.x, d.y
            for net, s in zip(d.strips, g["strips"]):
                xc = ox + (s[0] + s[2]) // 2
                lo, hi = oy + s[1], oy + s[3]
                paint["metal1"].append((xc - STRIP, lo, xc + STRIP, hi))
                paint["via1"].append((xc - STRIP, lo + 6, xc + STRIP, hi - 6))
                paint["metal2"].append((xc - STRIP, lanes[net] - V2, xc + STRIP, hi))
                via2(xc, lanes[net])
                reach((group, net), xc)
            bar = bound(g["gates"])
            paint["metal1"].append((ox + bar[0], oy + bar[1], ox + bar[2], oy + bar[3]))
            xg = ox + g["outline"][0] - 80
            yc = oy + (bar[1] + bar[3]) // 2
            paint["metal1"].append((xg - PAD, oy + bar[1], ox + bar[0], oy + bar[3]))
            paint["metal1"].append(square(xg, yc, PAD))
            via1(xg, yc)
            paint["metal2"].append((xg - TRUNK, lanes[d.gate] - PAD, xg + TRUNK, yc + PAD))
            via2(xg, lanes[d.gate])
            reach((group, d.gate), xg)
            # the body: the ring's bottom side, out past its right end and down
            ring = g["ring"]
            xr = ox + g["outline"][2] + 80
            yr = oy + (ring[1] + ring[3]) // 2
            paint["metal1"].append((ox + ring[2] - 10, yr - PAD, xr + PAD, yr + PAD))
            via1(xr, yr)
            paint["metal2"].append((xr - TRUNK, lanes[d.ring] - PAD, xr + TRUNK, yr + PAD))
            via2(xr, lanes[d.ring])
            reach((group, d.ring), xr)

    # margin trunks (metal2), left of everything; every signal line and lane runs to its trunk
    left = min(d.x + geo[d.kind]["outline"][0] for row in array + [side, band] for d in row) - 80 - PAD
    trunk_nets = ["GATE", "DR", "DC", "X", "Y", "ISNS", "K", "GND"]
    trunk_x = {n: left - 3 * UM - k * TRUNK_PITCH for k, n in enumerate(trunk_nets)}
    ys_of = defaultdict(list)
    for (r, net), s in spans.items():
        if net in ("VIN", "VOUT"):
            continue
        yl = {"side": lane, "band": band_lane}[r][net] if r in ("side", "band") else straps[(r, net)]
        s[0] = min(s[0], trunk_x[net]) - LINE
        s[1] += LINE
        paint["metal3"].append((s[0], yl - LINE, s[1], yl + LINE))
        via2(trunk_x[net], yl)
        ys_of[net].append(yl)
    labels = []
    for net, xt in trunk_x.items():
        lo, hi = min(ys_of[net]) - PAD, max(ys_of[net]) + PAD
        rect = (xt - TRUNK, lo, xt + TRUNK, max(hi, lo + 400))
        paint["metal2"].append(rect)
        labels.append((net, "metal2", rect))

    # VIN and VOUT straps (metal3, across the array), the metal4 combs and their bars
    x0 = min(d.x + geo[d.kind]["outline"][0] for row in array for d in row)
    x1 = max(d.x + geo[d.kind]["outline"][2] for row in array for d in row)
    combs = {"VIN": [], "VOUT": []}
    x = x0 + W_COMB // 2
    k = 0
    while x + W_COMB // 2 <= x1:
        combs["VIN" if k % 2 == 0 else "VOUT"].append(x)
        x += COMB_PITCH // 2
        k += 1
    for r in range(len(array)):
        for net in ("VIN", "VOUT"):
            yc = straps[(r, net)]
            paint["metal3"].append((x0, yc - W_STRAP // 2, x1, yc + W_STRAP // 2))
            for xc in combs[net]:
                paint["via3"].append((xc - W_COMB // 2 + 20, yc - W_STRAP // 2 + 20,
                                      xc + W_COMB // 2 - 20, yc + W_STRAP // 2 - 20))
    top_strap = straps[(len(array) - 1, "VIN")] + W_STRAP // 2
    for xc in combs["VIN"]:
        paint["metal4"].append((xc - W_COMB // 2, straps[(0, "VIN")] - W_STRAP // 2,
                                xc + W_COMB // 2, vin_bar[1]))
    for xc in combs["VOUT"]:
        paint["metal4"].append((xc - W_COMB // 2, vout_bar[0],
                                xc + W_COMB // 2, straps[(len(array) - 1, "VOUT")] + W_STRAP // 2))
    if top_strap > vin_bar[0]:
        sys.exit("VIN bar overlaps the top strap")
    paint["metal4"].append((x0, vin_bar[0], x1, vin_bar[1]))
    paint["metal4"].append((x0, vout_bar[0], x1, vout_bar[1]))
    labels.append(("VIN", "metal4", (x0, vin_bar[0], x1, vin_bar[1])))
    labels.append(("VOUT", "metal4", (x0, vout_bar[0], x1, vout_bar[1])))

    # the metal resistance of VIN's and VOUT's paths at the rated load
    n_fing = (N_MP + N_MZ + 2 * N_REP) / len(array)
    taps = {"VIN": [(vin_bar[0] - straps[(r, "VIN")]) / UM for r in range(len(array))],
            "VOUT": [(straps[(r, "VOUT")] - vout_bar[1]) / UM for r in range(len(array))]}
    r_nom = {(net, c): strap_resistance((len(array), n_fing, len(combs[net])), taps[net], c)
             for net in ("VIN", "VOUT") for c in ("nom", "max")}
    em = current_density(len(array), n_fing, min(len(combs["VIN"]), len(combs["VOUT"])))
    over = {k: v for k, v in em.items() if v[0] > v[1]}
    if over:
        sys.exit(f"over the kit's current density at {I_MAX * 1e3:.0f} mA: {over}")
    print(f"current at {I_MAX * 1e3:.0f} mA against the kit's density (mA): "
          + ", ".join(f"{k} {a:.2f}/{b:.1f}" for k, (a, b) in em.items()))
    if report_straps:
        return r_nom

    t = devices_tcl(CELL, [d for row in array for d in row] + band + side, KINDS, geo)
    t += paint_tcl(paint, ("metal1", "metal2", "metal3", "metal4", "via1", "via2", "via3"))
    by_port = {n: (layer, rect) for n, layer, rect in labels}
    t += ports_tcl([(net, *by_port[net]) for net in PORTS])
    # the clamp replica's drain, named (no port) so that the extraction keeps the schematic's name
    layer, rect = by_port["DC"]
    t += [tcl_box(rect), f"label DC c {layer}"]
    want = [d.name for row in array for d in row] + [d.name for d in band + side]
    write_cell(out, CELL, t, want, check)
    print(f"{CELL}: {len(want)} device cells, finger pitch {pitch / UM:.2f} um, "
          f"{(x1 - min(trunk_x.values()) + TRUNK) / UM:.1f} x {height / UM:.1f} um, "
          f"{out / (CELL + '.gds')}")
    return r_nom


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "layout"))
    ap.add_argument("--check", action="store_true", help="print Magic's full DRC count")
    ap.add_argument("--straps", action="store_true", help="print the straps' resistance only")
    args = ap.parse_args()
    rs = draw(Path(args.out).resolve(), args.check, args.straps)
    for (net, corner), r in rs.items():
        print(f"metal resistance of {net} ({corner}), mohm: "
              + ", ".join(f"{k} {v * 1e3:.2f}" for k, v in r.items())
              + f"; total {sum(r.values()) * 1e3:.1f}")


if __name__ == "__main__":
    main()
