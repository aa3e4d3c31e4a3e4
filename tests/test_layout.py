"""Tests of the detector layout script's placement (layout/dropout_detector.py), without Magic:
the sense mirror's common centroid and the string's interdigitation follow from the counts."""
import importlib.util
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("detector_layout", ROOT / "layout" / "dropout_detector.py")
lay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lay)


def test_mirror_groups_share_one_centroid():
    rows = lay.centroid_rows()
    cols = len(rows[0])
    assert len(rows[1]) == cols
    place = defaultdict(list)
    for r, row in enumerate(rows):
        for c, d in enumerate(row):
            group = "MF" if d.name.startswith("MF") else d.name.split("_")[0]
            place[group].append((r, c))
    assert len(place["MN1"]) == lay.N_MN1 and len(place["MN2"]) == lay.N_MN2
    assert len(place["MF"]) == lay.N_STAGES * lay.N_MF
    for group, cells in place.items():
        mean_r = sum(r for r, _ in cells) / len(cells)
        mean_c = sum(c for _, c in cells) / len(cells)
        assert mean_r == pytest.approx(0.5) and mean_c == pytest.approx((cols - 1) / 2), group


def test_mirror_units_carry_the_schematic_nets():
    units = [d for row in lay.centroid_rows() for d in row]
    mn2 = [d for d in units if d.name.startswith("MN2")]
    assert all(d.strips == ["GND", "INP"] and d.gate == "ISNS" for d in mn2)
    # the stack: stage k from F(k-1) to F(k), GND at the foot and INP at the top
    stages = defaultdict(set)
    for d in units:
        if d.name.startswith("MF"):
            stages[int(d.name[2:].split("_")[0])].add(tuple(d.strips))
    assert stages[1] == {("GND", "F1")} and stages[lay.N_STAGES] == {(f"F{lay.N_STAGES - 1}", "INP")}


def test_string_is_r0_then_r1_with_dummies_at_both_ends():
    ends = lay.string().ends
    assert len(ends) == lay.NX
    assert ends[: lay.N_RDUMMY] == [("GND", "GND")] * lay.N_RDUMMY
    assert ends[-lay.N_RDUMMY:] == [("GND", "GND")] * lay.N_RDUMMY
    # walk the chain from VIN: each unit joins the node it is entered from to the next
    units = [set(e) for e in ends[lay.N_RDUMMY:-lay.N_RDUMMY]]
    node, path = "VIN", []
    while node != "INP":
        step = [u for u in units if node in u]
        assert len(step) == 1, node
        units.remove(step[0])
        node = (step[0] - {node}).pop()
        path.append(node)
    assert not units
    assert path.index("N1") == lay.N_R0 - 1 and len(path) == lay.N_R0 + lay.N_R1
    # R0's units are spread among R1's, symmetrically
    body = ends[lay.N_RDUMMY:-lay.N_RDUMMY]
    r0_nodes = {"VIN", "N1", *(f"RA{k}" for k in range(1, lay.N_R0))}
    r0 = [i for i, e in enumerate(body) if set(e) <= r0_nodes]
    assert len(r0) == lay.N_R0
    n = len(body)
    assert sorted(r0) == sorted(n - 1 - i for i in r0) and 0 not in r0 and n - 1 not in r0
