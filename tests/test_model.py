"""Tests of the model's parameter extraction (model/extract.py, model/bench.py) and the threshold
curve's writer, on the synthetic operating points and ramps of tests/cases/model/."""
import csv
import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.common import MeasureError
from model import bench, extract
from rawfile import write_meta, write_raw

CASES = Path(__file__).parent / "cases" / "model"
ROOT = Path(__file__).resolve().parents[1]


def test_unit_resistance_gives_the_typical_corner():
    ru = extract.figures(CASES / "unit.txt", ["ru"], "res_corner")["ru"]
    assert extract.res_corner(ru, 27.0) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
@pytest.mark.parametrize("rc", [-1.0, 0.0, 1.0])
def test_res_corner_inverts_the_unit(temp, rc):
    assert extract.res_corner(extract.unit_resistance(temp, rc), temp) == pytest.approx(rc, abs=1e-9)


@pytest.mark.parametrize("name", ["unit_garbled.txt", "unit_truncated.txt", "unit_nan.txt", "no_such.txt"])
def test_bad_unit_files_raise(name):
    with pytest.raises(MeasureError):
        extract.figures(CASES / name, ["ru"], "res_corner")


def test_a_missing_value_raises():
    with pytest.raises(MeasureError, match="no value rpass"):
        extract.figures(CASES / "unit.txt", ["rpass"], "pf")


def test_string_known_answer():
    names = ["dn1", "d1", "vdo"]
    p0 = extract.figures(CASES / "string0.txt", names, "ifix")
    p1 = extract.figures(CASES / "string1.txt", names, "mirror")
    got = extract.string(p0, p1, 50e-6, 1500.0)
    assert got["ifix"] == pytest.approx(2.0e-6, rel=1e-9)
    assert got["mirror"] == pytest.approx(0.2, rel=1e-9)
    assert got["ron_mp3"] == pytest.approx(40.0, rel=1e-6)


def test_string_with_do_high_raises():
    names = ["dn1", "d1", "vdo"]
    p0 = extract.figures(CASES / "string_do_high.txt", names, "ifix")
    p1 = extract.figures(CASES / "string1.txt", names, "mirror")
    with pytest.raises(MeasureError, match="DO"):
        extract.string(p0, p1, 50e-6, 1500.0)


def test_sense_and_pass_known_answers():
    se = extract.sense(10e-6 * 0.995 + 1e-8, 0.01, 50e-6 * 0.995 + 1e-8, 0.05)
    assert se["ksense"] == pytest.approx(0.995e-3, rel=1e-9)
    assert se["isns0"] == pytest.approx(1e-8, rel=1e-6)
    tt = {"rpass": 1.8, "ptc1": 1.5e-3, "ptc2": -2e-6}
    pts = [(t, 1.8 * (1 + 1.5e-3 * (t - 27) - 2e-6 * (t - 27) ** 2)) for t in (-40.0, 27.0, 125.0)]
    assert extract.pass_tc(pts) == pytest.approx(tt, rel=1e-6)
    assert extract.pass_factor(1.1 * pts[2][1], 125.0, tt) == pytest.approx(1.1, rel=1e-9)
    with pytest.raises(MeasureError):
        extract.pass_factor(float("nan"), 27.0, tt)


def test_comparator_known_answer():
    ru, ron, istr = 1500.0, 40.0, 12e-6
    r0p = 3000.0 * ron / (3000.0 + ron)
    vl = istr * (15000.0 + r0p) + 0.4e-3
    vh = istr * 18000.0 + 0.4e-3 + 0.1e-3
    got = extract.comparator(vl, vh, istr, ru, ron)
    assert got["vos_do"] == pytest.approx(0.4e-3, abs=1e-12)
    assert got["own_hyst"] == pytest.approx(0.1e-3, abs=1e-12)


def trip_case(folder: Path) -> dict:
    """The detector's two trip runs of tests/cases/model/trip.json, written as the deck writes them."""
    c = json.loads((CASES / "trip.json").read_text())
    for k, rate in enumerate(c["rates"], start=1):
        lag = c["lag_k"] * np.sqrt(rate)
        va, vb = c["vout"] + c["vl_static"] + c["window"], c["vout"] + c["vl_static"] - c["window"]
        vc, vd = c["vout"] + c["vh_static"] - c["window"], c["vout"] + c["vh_static"] + c["window"]
        t2 = 50e-6 + (4.0 - va) / 1000
        t3 = t2 + (va - vb) / rate
        t4 = t3 + (vc - vb) / 1000 + 50e-6
        t5 = t4 + (vd - vc) / rate
        t6 = t5 + (4.0 - vd) / 1000
        pts = [(0, 4.0), (50e-6, 4.0), (t2, va), (t3, vb), (t4, vc), (t5, vd), (t6, 4.0), (t6 + 20e-6, 4.0)]
        t = np.union1d(np.linspace(0, t6 + 20e-6, 20001), [p[0] for p in pts])
        vin = np.interp(t, *zip(*pts))
        tl = t2 + (va - (c["vout"] + c["vl_static"] - lag)) / rate
        th = t4 + ((c["vout"] + c["vh_static"] + lag) - vc) / rate
        do = np.where((t > tl) & (t < th), vin, 0.0)
        write_raw(folder / f"trip_run{k}.raw", {"time": t, "v(vin)": vin, "v(vout)": np.full_like(t, c["vout"]),
                                                 "v(do)": do})
        write_meta(folder / f"trip_meta{k}.txt", {"tstop_s": t6 + 10e-6, "rate": rate, "t2": t2, "t3": t3,
                                                   "t4": t4, "t5": t5})
    return c


def test_trip_extrapolates_to_the_static_thresholds(tmp_path):
    c = trip_case(tmp_path)
    vl, vh = bench.read_trip(tmp_path)
    assert vl == pytest.approx(c["vl_static"], abs=2e-5)
    assert vh == pytest.approx(c["vh_static"], abs=2e-5)


def test_trip_with_a_truncated_run_raises(tmp_path):
    trip_case(tmp_path)
    raw = tmp_path / "trip_run2.raw"
    raw.write_bytes(raw.read_bytes()[:-4000])
    with pytest.raises(MeasureError):
        bench.read_trip(tmp_path)


def test_flag_deck_sets_the_load_and_the_ldo():
    body = (ROOT / "benches" / "flag.sp").read_text()
    deck = bench.flag_deck(body, "* TOP", 0.05)
    assert ".param esr=0.05 iload=0.05\n" in deck
    assert "* TOP" in deck and ".include cells/ldo.spice" not in deck
    with pytest.raises(MeasureError):
        bench.flag_deck(body.replace(".include cells/ldo.spice", ""), "* TOP")


def test_model_card_and_error():
    assert extract.model_card("m", {"pf": 1.0, "ifix": 2.1e-6}) == ".model m ldo pf=1 ifix=2.1e-06"
    assert extract.error_pct(0.2, 0.19) == pytest.approx(100 * 0.01 / 0.19)
    with pytest.raises(MeasureError):
        extract.error_pct(0.2, 0.0)


def test_threshold_curve_keeps_failed_points(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("tc", ROOT / "tools" / "threshold_curve.py")
    tc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tc)
    assert len(tc.LOADS_MA) == 20 and tc.LOADS_MA[0] == 0.1 and tc.LOADS_MA[-1] == 50.0
    rows = [{"temp_c": 27, "iload_ma": "0.1000", "vl_mv": "33.2", "vh_mv": "39.8", "dropout_mv": "0.2",
             "status": "ok"},
            {"temp_c": 27, "iload_ma": "0.1387", "vl_mv": "", "vh_mv": "", "dropout_mv": "",
             "status": "error: no fall"}]
    tc.write_csv(rows, tmp_path / "c.csv")
    lines = (tmp_path / "c.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by `make threshold-curve`")
    got = list(csv.DictReader(lines[1:]))
    assert [r["status"] for r in got] == ["ok", "error: no fall"]


def test_model_compiles_and_regulates(tmp_path):
    """OpenVAF and one operating point of the model at its defaults: well under a second."""
    osdi = tmp_path / "ldo.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ldo.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    deck = (f"* model operating point\n.include {ROOT / 'benches' / 'harness.inc'}\n.param esr=0.05\n"
            + bench.MODEL_SUBCKT.format(card=".model ldo_va ldo")
            + "Vin VIN 0 5\nIload VOUT 0 0.05\nXdut VIN 0 VOUT VREF IBIAS FAULT ldo\n"
            ".control\nset num_threads=1\npre_osdi " + str(osdi) + "\nop\n"
            "set wr_vecnames\nset wr_singlescale\nlet vo = v(vout)\nlet vf = v(fault)\n"
            "wrdata op.txt vo vf\n.endc\n.end\n")
    (tmp_path / "op.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, check=True, capture_output=True)
    got = extract.figures(tmp_path / "op.txt", ["vo", "vf"], "op")
    assert got["vo"] == pytest.approx(3.3, abs=0.01)
    assert got["vf"] == pytest.approx(3.3, abs=0.01)


def test_extraction_constants_equal_the_model_defaults():
    """The kit's resistor numbers, the unit's geometry and the typical pass resistance stand both in
    model/extract.py and as defaults in model/ldo.va: they must not drift apart."""
    import re
    text = (ROOT / "model" / "ldo.va").read_text()
    va = {m.group(1): float(m.group(2))
          for m in re.finditer(r"^parameter real (\w+) = ([-+0-9.eE]+);", text, re.M)}
    want = dict(extract.KIT)
    want.update(extract.PASS_TT)
    want.update(ru_w=extract.UNIT["w"], ru_l=extract.UNIT["l"], n0=extract.UNIT["n0"],
                n1=extract.UNIT["n1"])
    for name, value in want.items():
        assert name in va, f"model/ldo.va has no parameter {name}"
        assert va[name] == pytest.approx(value, rel=1e-9), name
