"""Tests of the loadstart post (a 0 to 50 mA step after a zero-load power-up) on synthetic runs
(tests/cases/loadstart.json), written as ngspice raw files and read back as the post reads them,
and on a truncated and a garbled raw file."""
import json
from pathlib import Path

import pytest

from measure import loadstart
from measure.common import MeasureError
from rawfile import grid, sampled, write_meta, write_raw

CASES = json.loads((Path(__file__).parent / "cases" / "loadstart.json").read_text())
DIP = CASES["dip_below"]


def run(tmp_path, vout, fault=None, cut_us=None):
    fault = fault or CASES["fault_high"]
    g = grid([vout, fault], CASES["tstop_us"], 12001)
    keep = g <= (cut_us or CASES["tstop_us"])
    write_raw(tmp_path / "loadstart.raw", {"time": g[keep] * 1e-6,
                                           "v(vout)": sampled(vout, g)[keep],
                                           "v(fault)": sampled(fault, g)[keep]})
    write_meta(tmp_path / "loadstart_meta.txt", {"tstop_s": CASES["tstop_us"] * 1e-6,
                                                 "t_step": CASES["t_step_us"] * 1e-6,
                                                 "t_settled": CASES["t_settled_us"] * 1e-6})
    return tmp_path


@pytest.mark.parametrize("name", ["dip_below", "rise_above"])
def test_error_either_side_of_3v3(tmp_path, name):
    c = CASES[name]
    fig = loadstart.measure(run(tmp_path, c["vout"]))
    assert fig["vout_error_pct"] == pytest.approx(c["vout_error_pct"], rel=1e-4)
    assert fig["vout_pre_v"] == pytest.approx(c["vout_pre_v"], abs=1e-6)
    assert fig["fault_edges"] == c["fault_edges"]


def test_dip_sign_read_from_the_waveform(tmp_path):
    # the dip's minimum and the release's maximum are both reported, whichever sets the error
    fig = loadstart.measure(run(tmp_path, DIP["vout"]))
    assert fig["vout_min_v"] == pytest.approx(3.2, abs=1e-6)
    assert fig["vout_max_v"] == pytest.approx(3.34, abs=1e-6)


def test_fault_dropping_once(tmp_path):
    c = CASES["fault_once"]
    assert loadstart.measure(run(tmp_path, DIP["vout"], c["fault"]))["fault_edges"] == c["fault_edges"]


def test_power_up_before_t_settled_is_not_counted(tmp_path):
    c = CASES["late_release"]
    assert loadstart.measure(run(tmp_path, DIP["vout"], c["fault"]))["fault_edges"] == c["fault_edges"]


def test_vout_outside_3pct_before_the_step_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="does not start regulated"):
        loadstart.measure(run(tmp_path, CASES["unregulated_vout"]["vout"]))


def test_fault_low_before_the_step_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="does not start regulated"):
        loadstart.measure(run(tmp_path, DIP["vout"], CASES["unregulated_fault"]["fault"]))


def test_truncated_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="short of its stop time"):
        loadstart.measure(run(tmp_path, DIP["vout"], cut_us=CASES["cut_us"]))


def test_garbled_raw_fails(tmp_path):
    r = run(tmp_path, DIP["vout"])
    (r / "loadstart.raw").write_bytes(b"Title: x\nNo. Variables: 3\nBinary:\n\x00\x01")
    with pytest.raises(MeasureError):
        loadstart.measure(r)


def test_missing_meta_fails(tmp_path):
    r = run(tmp_path, DIP["vout"])
    (r / "loadstart_meta.txt").unlink()
    with pytest.raises(MeasureError, match="no such meta file"):
        loadstart.measure(r)
