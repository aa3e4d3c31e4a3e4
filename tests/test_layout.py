"""Tests of the detector layout script's placement (layout/dropout_detector.py): without Magic, the
sense array's common centroid, the load's interleaving and the string's interdigitation follow
from the counts; on the drawn GDS (build/layout/dropout_detector.gds, `make layout`), the matched
groups' instances share their centroids."""
import importlib.util
import json
import os
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("detector_layout", ROOT / "layout" / "dropout_detector.py")
lay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lay)


GDS = ROOT / "build" / "layout" / "dropout_detector.gds"


def group_of(name):
    """MF3_1_4 -> MF, MNB2_1_7 -> MNB, MN1_1_2 -> MN1, MPXA_b -> MPXA."""
    head = name.split("_")[0]
    for stacked in ("MF", "MNB"):
        if head.startswith(stacked) and head[len(stacked):].isdigit():
            return stacked
    return head


def test_mirror_groups_share_one_centroid():
    rows = lay.centroid_rows()
    cols = len(rows[0])
    assert len(rows) == lay.ARRAY_ROWS and all(len(row) == cols for row in rows)
    place = defaultdict(list)
    for r, row in enumerate(rows):
        for c, d in enumerate(row):
            place[group_of(d.name)].append((r, c))
    assert len(place["MN1"]) == lay.N_MN1 and len(place["MN2"]) == lay.N_MN2
    assert len(place["MNC1"]) == lay.N_MN1 and len(place["MNC2"]) == lay.N_MN2
    assert len(place["MNB"]) == lay.N_MNB and len(place["MF"]) == lay.N_STAGES * lay.N_MF
    for group, cells in place.items():
        mean_r = sum(r for r, _ in cells) / len(cells)
        mean_c = sum(c for _, c in cells) / len(cells)
        assert mean_r == pytest.approx((lay.ARRAY_ROWS - 1) / 2), group
        assert mean_c == pytest.approx((cols - 1) / 2), group
    # the mirror proper in the inner rows, next to each other; the cascodes in the outer rows
    inner = {1, lay.ARRAY_ROWS - 2}
    assert {r for g in ("MN1", "MN2", "MNB") for r, _ in place[g]} <= inner
    assert {r for g in ("MNC1", "MNC2") for r, _ in place[g]}.isdisjoint(inner)


def test_load_is_interleaved_xa_a_b_xb_xb_b_a_xa():
    names = [group_of(d.name) for d in lay.loads()]
    assert names == ["MPXA", "MPA", "MPB", "MPXB", "MPXB", "MPB", "MPA", "MPXA"]
    nets = {group_of(d.name): (d.strips, d.gate) for d in lay.loads()}
    assert nets == {"MPXA": (["VIN", "A"], "B"), "MPA": (["VIN", "A"], "A"),
                    "MPB": (["VIN", "B"], "B"), "MPXB": (["VIN", "B"], "A")}


def gds_instances(path=GDS):
    """Instance name -> centre (um) of the drawn GDS, read by layout/instances.py in $PYTHON_EXE."""
    if not path.exists():
        pytest.fail(f"{path} is missing: run `make layout` first")
    exe = os.environ.get("PYTHON_EXE", "python3")
    run = subprocess.run([exe, str(ROOT / "layout" / "instances.py"), str(path)],
                         capture_output=True, text=True)
    if run.returncode:
        pytest.fail(f"{exe} layout/instances.py {path} failed: {run.stderr.strip()[-400:]}")
    return json.loads(run.stdout)["instances"]


def centroid(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


@pytest.mark.parametrize("groups", [("MN1", "MN2"), ("MNC1", "MNC2"), ("MNB", "MF"),
                                    ("MNP", "MNN"), ("MPA", "MPB", "MPXA", "MPXB")])
def test_gds_matched_groups_share_their_centroid(groups):
    inst = gds_instances()
    by = defaultdict(list)
    for name, xy in inst.items():
        by[group_of(name)].append(xy)
    counts = {"MN1": lay.N_MN1, "MN2": lay.N_MN2, "MNC1": lay.N_MN1, "MNC2": lay.N_MN2,
              "MNB": lay.N_MNB, "MF": lay.N_STAGES * lay.N_MF, "MNP": 2, "MNN": 2,
              "MPA": 2, "MPB": 2, "MPXA": 2, "MPXB": 2}
    for g in groups:
        assert len(by[g]) == counts[g], g
    first = centroid(by[groups[0]])
    for g in groups[1:]:
        assert centroid(by[g]) == pytest.approx(first, abs=0.005), (groups[0], g)


def test_gds_centroid_check_sees_a_moved_unit(tmp_path):
    """The centroid test reads positions: a GDS with one MN2 unit moved by a column fails it."""
    exe = os.environ.get("PYTHON_EXE", "python3")
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing: run `make layout` first")
    moved = tmp_path / "moved.gds"
    script = (
        "import klayout.db as db, sys\n"
        "ly = db.Layout(); ly.read(sys.argv[1])\n"
        "for inst in ly.top_cell().each_inst():\n"
        "    if str(inst.property(61)).startswith('MN2_'):\n"
        "        inst.transform(db.Trans(db.Vector(6280, 0)))\n"
        "        break\n"
        "ly.write(sys.argv[2])\n")
    run = subprocess.run([exe, "-c", script, str(GDS), str(moved)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    by = defaultdict(list)
    for name, xy in gds_instances(moved).items():
        by[group_of(name)].append(xy)
    assert centroid(by["MN2"]) != pytest.approx(centroid(by["MN1"]), abs=0.005)


def test_mirror_units_carry_the_schematic_nets():
    units = [d for row in lay.centroid_rows() for d in row]
    mn2 = [d for d in units if d.name.startswith("MN2")]
    assert len(mn2) == lay.N_MN2 and all(d.strips == ["GND", "M2"] and d.gate == "M1" for d in mn2)
    mnc2 = [d for d in units if d.name.startswith("MNC2")]
    assert len(mnc2) == lay.N_MN2 and all(d.strips == ["M2", "INP"] and d.gate == "ISNS" for d in mnc2)
    assert all(d.strips == ["GND", "M1"] and d.gate == "M1" for d in units if d.name.startswith("MN1"))
    assert all(d.strips == ["M1", "ISNS"] and d.gate == "ISNS" for d in units if d.name.startswith("MNC1"))
    # the local diode: two units in series, D1 between them, both gates on NB
    md = sorted((d for d in units if d.name.startswith("MNB")), key=lambda d: d.name)
    assert [(d.strips, d.gate) for d in md] == [(["GND", "D1"], "NB"), (["D1", "NB"], "NB")]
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
