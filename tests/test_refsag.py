"""Tests of the refsag post (a reference that sags slowly) on synthetic runs (tests/cases/refsag.json),
written as ngspice raw files and read back as the post reads them, and on truncated and garbled raw
files."""
import json
from pathlib import Path

import pytest

from measure import refsag
from measure.common import MeasureError
from rawfile import grid, sampled, write_meta, write_raw

C = json.loads((Path(__file__).parent / "cases" / "refsag.json").read_text())


def run(tmp_path, fault, vout=None, vref=None, cut_us=None):
    vout, vref = vout or C["vout"], vref or C["vref"]
    g = grid([vout, vref, fault], C["tstop_us"], 14801)
    keep = g <= (cut_us or C["tstop_us"])
    write_raw(tmp_path / "refsag.raw", {"time": g[keep] * 1e-6,
                                        "v(vout)": sampled(vout, g)[keep],
                                        "v(fault)": sampled(fault, g)[keep],
                                        "v(vref)": sampled(vref, g)[keep]})
    write_meta(tmp_path / "refsag_meta.txt", {"tstop_s": C["tstop_us"] * 1e-6,
                                              "t_sag": C["t_sag_us"] * 1e-6,
                                              "t_settled": C["t_settled_us"] * 1e-6,
                                              "t_back_end": C["t_back_end_us"] * 1e-6})
    return tmp_path


@pytest.mark.parametrize("name", ["flagged_first", "flagged_late", "released_early", "never",
                                  "low_at_end"])
def test_refsag_figures(tmp_path, name):
    c = C[name]
    fig = refsag.measure(run(tmp_path, c["fault"]))
    assert fig["unflagged_us"] == pytest.approx(c["unflagged_us"], abs=0.01)
    assert fig["fault_low_intervals"] == c["intervals"]
    assert fig["released"] == c["released"]
    for key in ("vref_at_fault_v", "vout_at_fault_v", "vref_at_release_v"):
        if key in c:
            assert fig[key] == pytest.approx(c[key], abs=1e-4)


def test_refsag_never_falling_prints_no_vref_at_fault(tmp_path):
    # a fall that never comes has no VREF: unflagged_us counts it, and no figure stands in for it
    fig = refsag.measure(run(tmp_path, C["never"]["fault"]))
    assert "vref_at_fault_v" not in fig and "vref_at_release_v" not in fig


def test_refsag_vout_not_back_is_not_released(tmp_path):
    # FAULT high at the end, but VOUT 3.1 V, 6% low: not a release
    vout = C["vout"][:-2] + [[3400, 3.1], [3700, 3.1]]
    assert refsag.measure(run(tmp_path, C["flagged_first"]["fault"], vout=vout))["released"] == 0


def test_refsag_power_up_before_t_settled_is_not_counted(tmp_path):
    c = C["flagged_first"]
    fault = [[0, 0.04], [200, 0.04], [200.5, 3.3]] + c["fault"][1:]
    vout = [[0, 0.0], [150, 3.3]] + C["vout"][1:]
    fig = refsag.measure(run(tmp_path, fault, vout=vout))
    assert fig["fault_low_intervals"] == c["intervals"]
    assert fig["unflagged_us"] == pytest.approx(0.0, abs=0.01)


def test_refsag_not_regulated_before_the_sag_is_an_error(tmp_path):
    fault = [[0, 3.3], [280, 3.3], [280.5, 0.04], [3700, 0.04]]
    with pytest.raises(MeasureError, match="does not start regulated"):
        refsag.measure(run(tmp_path, fault))


def test_refsag_vout_not_following_is_an_error(tmp_path):
    # VOUT held at 3.3 V while VREF sags: the bench did not reach the regulator
    vout = [[0, 3.3], [3700, 3.3]]
    with pytest.raises(MeasureError, match="did not follow the sag"):
        refsag.measure(run(tmp_path, C["never"]["fault"], vout=vout))


def test_refsag_vref_not_sagging_is_an_error(tmp_path):
    vref = [[0, 1.2], [3700, 1.2]]
    with pytest.raises(MeasureError, match="never reaches"):
        refsag.measure(run(tmp_path, C["never"]["fault"], vref=vref))


def test_refsag_truncated_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="short of its stop time"):
        refsag.measure(run(tmp_path, C["flagged_first"]["fault"], cut_us=3000))


def test_refsag_garbled_raw_fails(tmp_path):
    r = run(tmp_path, C["flagged_first"]["fault"])
    (r / "refsag.raw").write_bytes(b"Title: x\nNo. Variables: 4\nBinary:\n\x00\x01\x02")
    with pytest.raises(MeasureError):
        refsag.measure(r)
