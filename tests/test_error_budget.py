"""Tests of the error budget's reading (measure/budget.py, run folders) and arithmetic
(tools/error_budget.py) on the synthetic inputs of tests/cases/error_budget.json.

The runs there are built so that the answer follows from their arithmetic alone. At tt the string line is
G = 3 kohm * ISNS + 30 mV (60 mV at 10 uA, 180 mV at 50 uA), dropout 20 and 100 mV, so R = 3 and
1.8. Three samples move ISNS by e = (-0.1, 0, 0.1) uA, G by a further c = (0, 0.6, -0.6) mV at
both loads and Vos by v = (0.3, -0.3, 0) mV; each has a sample standard deviation of 0.1 uA,
0.6 mV and 0.3 mV. So, as 3 sigma over VL (60 and 180 mV):
    term 2 = 3*3*0.1/VL = 1.5% and 0.5%;   term 3 = 3*0.6/VL = 3% and 1%;
    term 4 = 3*0.3/VL = 1.5% and 0.5%;     3a = 0 (every die's slope is 3 kohm); 3b = term 3;
    whole ratio: 3e + c + v = (0, 0.3, -0.3) mV, 3*0.3/VL = 1.5% and 0.5%.
Corners: ss_hot 66/25 = 2.64 (-12%) and 200/120 (-7.407%); ff_cold 56/16 = 3.5 (+16.67%) and
160/80 = 2.0 (+11.11%). One crossing, xc_5v5: 50/25 = 2.0 and 150/125 = 1.2, the lowest R of all, so
the room over corners and crossings is 1.2*(1 - sqrt(0.005^2 + 0.01^2 + 0.005^2)) = 1.185303 at
50 mA, and the highest is still ff_cold's 3.5 with 10 mA's mismatch on top, 3.628598.
"""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import budget as post
from measure.common import MeasureError
from rawfile import pwl, write_meta, write_raw

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import error_budget as eb  # noqa: E402

CASE = json.loads((Path(__file__).parent / "cases" / "error_budget.json").read_text())


def runs_of(case):
    return {(r["corner"], r["iload"], r["sample"]): dict(r["figures"]) for r in case["runs"]}


def compute(runs):
    return eb.compute(runs, CASE["unit_ohm"], CASE["corners"], CASE["samples"], CASE["crossings"])


def test_known_answer():
    b = compute(runs_of(CASE))
    assert b["a_kohm"] == pytest.approx(3.0)
    lo, hi = b["loads"][0.01], b["loads"][0.05]
    assert lo["ratio"] == pytest.approx(3.0) and hi["ratio"] == pytest.approx(1.8)
    for d, vl in ((lo, 60.0), (hi, 180.0)):
        assert d["term2"] == pytest.approx(0.9 / vl)
        assert d["term3"] == pytest.approx(1.8 / vl)
        assert d["term4"] == pytest.approx(0.9 / vl)
        assert d["term3a"] == pytest.approx(0.0, abs=1e-9)
        assert d["term3b"] == pytest.approx(1.8 / vl)
        assert d["whole"] == pytest.approx(0.9 / vl)
        assert d["dropout_mm"] == pytest.approx(0.0, abs=1e-12)
    assert lo["term1_lo"] == pytest.approx(0.12) and lo["term1_hi"] == pytest.approx(1 / 6)
    assert hi["term1_lo"] == pytest.approx(1 - (200 / 120) / 1.8)
    assert hi["term1_hi"] == pytest.approx(1 / 9)
    assert lo["mismatch_rss"] == pytest.approx(math.sqrt(0.00135))
    assert lo["rss_lo"] == pytest.approx(0.1254990, rel=1e-6)
    assert lo["worst_lo"] == pytest.approx(2.623503, rel=1e-6)
    assert lo["worst_hi"] == pytest.approx(3.512006, rel=1e-6)
    assert lo["stacked_lo"] == pytest.approx(2.543000, rel=1e-6)
    assert lo["stacked_hi"] == pytest.approx(3.628598, rel=1e-6)
    assert hi["worst_lo"] == pytest.approx(1.664856, rel=1e-6)
    assert hi["all_lo"] == pytest.approx(1.185303, rel=1e-6) and hi["all_lo_at"] == "xc_5v5"
    assert lo["all_hi"] == pytest.approx(3.628598, rel=1e-6) and lo["all_hi_at"] == "ff_cold"
    assert lo["pass_lo"] == pytest.approx(0.2) and lo["pass_hi"] == pytest.approx(0.25)
    ss = next(r for r in lo["corner_rows"] if r["corner"] == "ss_hot")
    assert ss["pass_share"] == pytest.approx(-0.2) and ss["res_share"] == pytest.approx(0.2)
    assert ss["vl_share"] == pytest.approx(0.1)


def test_document_is_stable_and_names_its_command():
    b = compute(runs_of(CASE))
    cmds = eb.sim_commands(CASE["corners"], CASE["crossings"])
    text = eb.render(b, cmds)
    assert text.splitlines()[0] == eb.FIRST_LINE
    assert "make error-budget" in text.splitlines()[0]
    assert text == eb.render(compute(runs_of(CASE)), cmds)
    assert "| 1. process and temperature: the whole ratio at the corners | -12.00% / +16.67% |" in text
    assert "| 1a. of which the pass device alone, DO(tt)/DO(corner) - 1 | -20.00% / +25.00% |" in text
    assert "| corner and crossing extremes with terms 2 to 4 | 1.185 |" in text


def test_missing_crossing_run_is_an_error():
    runs = runs_of(CASE)
    del runs[("xc_5v5", 0.05, 0)]
    with pytest.raises(MeasureError, match="no run at xc_5v5, 50 mA"):
        compute(runs)


def test_missing_sample_is_an_error():
    runs = runs_of(CASE)
    del runs[("tt", 0.05, 2)]
    with pytest.raises(MeasureError, match="no run at tt, 50 mA, sample 2"):
        compute(runs)


def test_garbled_figure_is_an_error():
    runs = runs_of(CASE)
    runs[("ss_hot", 0.01, 0)]["vos_mv"] = float("nan")
    runs[("ss_hot", 0.01, 0)]["g_mv"] = "12..3"
    with pytest.raises(MeasureError, match="missing or not a number"):
        compute(runs)


@pytest.mark.parametrize("name, want", [
    ("tt_iload_0.01", ("tt", 0.01, 0)),
    ("ss_hot_iload_0.05", ("ss_hot", 0.05, 0)),
    ("tt_iload_0.05_sample_17", ("tt", 0.05, 17)),
    ("ss_cold_5v5_iload_0.01", ("ss_cold_5v5", 0.01, 0)),
])
def test_run_names(name, want):
    assert eb.parse_run_name(name) == want


@pytest.mark.parametrize("name", ["tt", "tt_iload_", "tt_iload_0.0.1", "tt_iload_0.01_sample_x",
                                  "TT_iload_0.01"])
def test_garbled_run_name_is_an_error(name):
    with pytest.raises(MeasureError):
        eb.parse_run_name(name)


def budget_run(tmp_path, cut=False):
    c = CASE["budget_raw"]
    t, vin = pwl(c["vin"], extra=6001)
    vout = np.interp(t, *np.array(c["vout"]).T)
    do = np.interp(t, *np.array(c["do"]).T)
    keep = t <= c["cut_s"] if cut else np.ones_like(t, dtype=bool)
    write_raw(tmp_path / "budget_run2.raw", {
        "time": t[keep], "v(vin)": vin[keep], "v(vout)": vout[keep], "v(xdut.do)": do[keep],
        "v(xdut.xdet.inp)": vin[keep] - c["g_v"],
        "i(visns)": np.full(keep.sum(), c["isns_a"])})
    write_meta(tmp_path / "budget_meta2.txt", c["meta"])
    return tmp_path


def test_post_reads_the_threshold_apart(tmp_path):
    got = post.measure(budget_run(tmp_path))
    for name, want in CASE["budget_raw"]["expected"].items():
        assert got[name] == pytest.approx(want, abs=1e-6), name
    assert got["vl_ratio"] == pytest.approx(182.5 / 187.5)


def test_truncated_run_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="short of its stop time"):
        post.measure(budget_run(tmp_path, cut=True))


def collected_run(tmp_path, log: str) -> Path:
    """One budget run in a signoff output folder, with one of tests/cases/ngspice_logs as its log."""
    run = tmp_path / "spec" / "budget" / "tt_iload_0.01"
    run.mkdir(parents=True)
    budget_run(run)
    (run / "run.log").write_text((Path(__file__).parent / "cases" / "ngspice_logs" / log).read_text())
    return run


def test_collect_stops_on_a_garbled_raw(tmp_path):
    raw = collected_run(tmp_path, "clean.log") / "budget_run2.raw"
    raw.write_bytes(raw.read_bytes()[: 700])
    with pytest.raises(MeasureError, match="budget_run2.raw"):
        eb.collect(tmp_path)


def test_collect_refuses_a_run_from_the_fallback(tmp_path):
    collected_run(tmp_path, "fallback_tran.log")
    with pytest.raises(MeasureError, match="Transient op started"):
        eb.collect(tmp_path)


def test_do_high_in_the_hold_is_an_error(tmp_path):
    run = budget_run(tmp_path)
    c = CASE["budget_raw"]
    t, vin = pwl(c["vin"], extra=6001)
    vout = np.interp(t, *np.array(c["vout"]).T)
    do = np.interp(t, *np.array(c["do"]).T)
    hold = (t >= c["meta"]["reg_from"]) & (t <= c["meta"]["reg_to"])
    assert hold.any()
    do[np.flatnonzero(hold)[len(np.flatnonzero(hold)) // 2]] = 5.0   # one point of DO high
    write_raw(run / "budget_run2.raw", {
        "time": t, "v(vin)": vin, "v(vout)": vout, "v(xdut.do)": do,
        "v(xdut.xdet.inp)": vin - c["g_v"], "i(visns)": np.full(len(t), c["isns_a"])})
    with pytest.raises(MeasureError, match="DO high before the ramp"):
        post.measure(run)
