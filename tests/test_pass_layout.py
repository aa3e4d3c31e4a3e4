"""Tests of the pass stage's layout script (layout/pass_stage.py) and of the finger merge
(layout/extract.py): the replicas' centroids, the finger counts, the merged netlist on a written
case, and the dropout deck's strap resistance against the script's, which runs Magic's generators
(as `make layout` does) to read the strap geometry."""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


lay = load("pass_stage")
ext = load("extract")
NF = {"pass": None, "pmid": lay.N_MID, "mz": lay.N_MZ // 2, "rep": 1, "dum": lay.N_DUM}


def nf(d):
    return len(d.strips) - 1


def test_finger_counts_match_the_schematic():
    count = {}
    for row in lay.rows():
        for d in row:
            for a, b in zip(d.strips, d.strips[1:]):
                key = "dummy" if d.gate == "VIN" else ({a, b} - {"VIN"}).pop()
                count[key] = count.get(key, 0) + 1
    assert count["VOUT"] == lay.N_MP
    assert count["DR"] == count["DC"] == lay.N_REP
    assert count["X"] == lay.N_MZ
    assert count["dummy"] == 2 * lay.ROWS * lay.N_DUM


def test_replicas_share_the_array_centroid():
    rows = lay.rows()
    assert len(rows) == lay.ROWS
    # each middle row is the other's image: cell order and strips reversed
    a, b = rows[lay.ROWS // 2 - 1], rows[lay.ROWS // 2]
    assert [d.kind for d in a] == [d.kind for d in reversed(b)]
    for da, db in zip(a, reversed(b)):
        assert db.strips == list(reversed(da.strips))
    # with every row's cells laid out alike, a device's fingers in cell-slot and finger units
    for net in ("DR", "DC", "X"):
        pos = []
        for r, row in enumerate(rows):
            x = 0
            for d in row:
                for k, (s0, s1) in enumerate(zip(d.strips, d.strips[1:])):
                    if net in (s0, s1):
                        pos.append((r, x + k))
                x += nf(d) + 10          # a cell's ring and the gap, as ten fingers
        width = max(sum(nf(d) + 10 for d in row) for row in rows[lay.ROWS // 2 - 1:lay.ROWS // 2 + 1])
        mean_r = sum(p[0] for p in pos) / len(pos)
        mean_x = sum(p[1] for p in pos) / len(pos)
        assert mean_r == pytest.approx((lay.ROWS - 1) / 2), net
        assert mean_x == pytest.approx((width - 10 - 1) / 2), net


def test_rows_end_in_dummies():
    for row in lay.rows():
        for d in (row[0], row[-1]):
            assert d.gate == "VIN" and set(d.strips) == {"VIN"}


def test_merge_groups_parallel_fingers():
    lines = (ROOT / "tests" / "cases" / "layout" / "fingers.spice").read_text().splitlines()
    out, n_read, n_out = ext.merge(lines, "blk", "a test case")
    assert (n_read, n_out) == (6, 3)
    assert out[0].startswith("* blk: written by layout/extract.py")
    mp = [ln for ln in out if ln.startswith("XM") and " VOUT GATE VIN VIN " in ln]
    assert len(mp) == 1 and "mult=3 m=3" in mp[0]
    p = dict(re.findall(r"(\w+)=(\S+)", mp[0]))
    # the mirrored finger's areas are swapped back; the totals are kept
    assert 3 * float(p["ad"]) == pytest.approx(1.305 + 0.3)
    assert 3 * float(p["pd"]) == pytest.approx(9.87 + 2)
    assert 3 * float(p["as"]) == pytest.approx(1740.0 + 0.2)
    assert 3 * float(p["ps"]) == pytest.approx(13160.0 + 1)
    rep = [ln for ln in out if " DR GATE VIN VIN " in ln]
    assert len(rep) == 1 and "mult=2 m=2" in rep[0]
    assert [ln for ln in out if ln.startswith("C")] == ["C0 GATE VIN 0.97p", "C1 DR VOUT 9.8f"]
    assert out[-1] == ".ends blk"


def test_merge_keeps_resistors_and_refuses_a_device_it_does_not_know():
    out, n_read, n_out = ext.merge([".subckt blk A B", "X0 A B GND sky130_fd_pr__res_high_po_1p41 l=5",
                                    "C0 A B 1f", ".ends"], "blk", "a test case")
    assert out[2:] == ["X0 A B GND sky130_fd_pr__res_high_po_1p41 l=5", "C0 A B 1f", ".ends blk"]
    assert (n_read, n_out) == (0, 0)
    with pytest.raises(SystemExit, match="neither a MOS finger nor a resistor"):
        ext.merge([".subckt blk A B", "X0 A B sky130_fd_pr__cap_mim_m3_1 w=5 l=5", ".ends"], "blk", "x")


def test_numbers_with_scale_suffixes():
    assert ext.number("1.02486k") == pytest.approx(1024.86)
    assert ext.number("9.8f") == pytest.approx(9.8e-15)
    assert ext.number("2meg") == pytest.approx(2e6)
    with pytest.raises(SystemExit):
        ext.number("1.2x")


def test_dropout_deck_strap_resistance_is_the_layouts(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "pass_stage.py"), "--straps",
                          "--out", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    deck = (ROOT / "benches" / "dropout.sp").read_text()
    for net in ("VIN", "VOUT"):
        m = re.search(rf"^metal resistance of {net} \(max\), mohm: .*; total ([0-9.]+)$", run.stdout, re.M)
        assert m, run.stdout
        r = re.search(rf"^\.param .*\br{net.lower()}=(\S+)", deck, re.M)
        assert r, f"no r{net.lower()} in the dropout deck"
        assert 1e3 * float(r.group(1)) == pytest.approx(float(m.group(1)), abs=0.05), net


def test_gds_cascodes_lie_between_their_replicas():
    """On the drawn GDS: MC and MCC lie in the band between the two middle rows, inside the span
    of the replica fingers, so that DR and DC run from each finger straight to their cascode."""
    import json
    import os
    gds = ROOT / "build" / "layout" / "pass_stage.gds"
    if not gds.exists():
        pytest.fail(f"{gds} is missing: run `make layout` first")
    exe = os.environ.get("PYTHON_EXE", "python3")
    run = subprocess.run([exe, str(ROOT / "layout" / "instances.py"), str(gds)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    inst = json.loads(run.stdout)["instances"]
    lo, hi = lay.ROWS // 2 - 1, lay.ROWS // 2
    y_lo = inst[f"MP_{lo}_0"][1]
    y_hi = inst[f"MP_{hi}_0"][1]
    reps = [inst[n] for n in ("MR_a", "MR_b", "MRC_a", "MRC_b")]
    for c in ("MC", "MCC"):
        x, y = inst[c]
        assert y_lo < y < y_hi, c
        assert min(p[0] for p in reps) < x < max(p[0] for p in reps), c
