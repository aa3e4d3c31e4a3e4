"""Tests of the sensor layout script's placement (layout/ot_sensor.py), without Magic: MA in the
middle of MB's units, the mirror's three devices on one centroid, the string's walk and its
interdigitation follow from the counts."""
import importlib.util
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ot_layout", ROOT / "layout" / "ot_sensor.py")
lay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lay)


def test_ma_sits_in_the_middle_of_mb():
    rows = lay.core_rows()
    assert [len(r) for r in rows] == [3, 3, 3]
    assert rows[1][1].name == "MA" and rows[1][1].strips == ["VP", "NG", "VP", "NG", "VP"]
    mb = [(r, c) for r, row in enumerate(rows) for c, d in enumerate(row) if d.name.startswith("MB")]
    assert len(mb) == lay.N_MB
    assert sum(r for r, _ in mb) / len(mb) == pytest.approx(1)
    assert sum(c for _, c in mb) / len(mb) == pytest.approx(1)
    for r, c in mb:
        d = rows[r][c]
        assert d.strips == ["VS", "XB", "VS", "XB", "VS"] and d.gate == "NG" and d.ring == "GND"


def test_mirror_devices_share_one_centroid():
    rows = lay.mirror_rows()
    cols = len(rows[0])
    place = defaultdict(list)
    for r, row in enumerate(rows):
        for c, d in enumerate(row):
            place[d.name.split("_")[0]].append((r, c))
    assert sorted(place) == ["MP1", "MP2", "MP6"]
    for group, cells in place.items():
        assert len(cells) == lay.N_SEG
        assert sum(r for r, _ in cells) / len(cells) == pytest.approx(0.5), group
        assert sum(c for _, c in cells) / len(cells) == pytest.approx((cols - 1) / 2), group


@pytest.mark.parametrize("group, last", [("MP1", "P1"), ("MP2", "P2"), ("MP6", "P6")])
def test_mirror_segments_run_in_series_from_vin(group, last):
    segs = {d.name: d for row in lay.mirror_rows() for d in row if d.name.startswith(group + "_")}
    node = "VIN"
    for k in range(1, lay.N_SEG + 1):
        d = segs[f"{group}_{k}"]
        assert d.strips[0] == node and d.gate == "PG" and d.ring == "VIN"
        node = d.strips[1]
    assert node == last


def walk(ends, start, stop):
    units = [set(e) for e in ends]
    node, path = start, [start]
    while node != stop:
        step = [u for u in units if node in u]
        assert len(step) == 1, node
        units.remove(step[0])
        node = (step[0] - {node}).pop()
        path.append(node)
    return path, units


def test_string_runs_vs_rp_vp_rt_rtf_rth_gnd_with_dummies():
    ends = lay.string().ends
    assert len(ends) == lay.NX
    d = lay.N_RDUMMY
    assert ends[:d] == [("GND", "GND")] * d and ends[-d:] == [("GND", "GND")] * d
    path, left = walk(ends[d:-d], "VS", "GND")
    assert not left
    n = lay.N_RP + lay.N_RT + lay.N_RTH
    assert len(path) == n + 1
    assert path.index("VP") == lay.N_RP and path.index("RTF") == lay.N_RP + lay.N_RT


def test_string_joints_are_on_one_side():
    # serpentine: the node that leaves a unit at its top enters the next one at its top
    ends = lay.string().ends[lay.N_RDUMMY:-lay.N_RDUMMY]
    tops = defaultdict(int)
    bottoms = defaultdict(int)
    for top, bottom in ends:
        tops[top] += 1
        bottoms[bottom] += 1
    for node in set(tops) | set(bottoms):
        if node in ("VS", "GND"):
            continue
        assert (tops[node], bottoms[node]) in ((2, 0), (0, 2)) or node in ("VP", "RTF"), node


def test_rp_is_spread_symmetrically_among_rt():
    body = lay.string().ends[lay.N_RDUMMY:-lay.N_RDUMMY]
    rp_nodes = {"VS", "VP", *(f"RP_{k}" for k in range(1, lay.N_RP))}
    rp = [i for i, e in enumerate(body) if set(e) <= rp_nodes]
    n = len(body)
    assert len(rp) == lay.N_RP
    assert sorted(rp) == sorted(n - 1 - i for i in rp) and 0 not in rp and n - 1 not in rp
    rth = [i for i, e in enumerate(body) if set(e) == {"RTF", "GND"}]
    assert len(rth) == lay.N_RTH and abs(rth[0] - (n - 1) / 2) <= 1


def test_every_schematic_device_is_placed_once():
    names = [l.split()[0][1:] for l in (ROOT / "cells" / "ot_sensor.spice").read_text().splitlines()
             if l.startswith("X")]
    mos = sorted(n for n in names if not n.startswith("R"))
    placed = [d.name for devs, _c, _u in lay.floorplan() for d in devs if d is not lay.CORE]
    units = sorted(p for p in placed if p != "R")
    # MB's eight units stand for the schematic's one MB
    assert sorted({u.split("_")[0] if u.startswith("MB_") else u for u in units}) == mos
    assert len(units) == len(set(units))
    assert sum(1 for n in names if n.startswith("R")) == lay.N_RP + lay.N_RT + lay.N_RTH
