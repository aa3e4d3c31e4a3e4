"""Tests of the dip and lost posts (the one-flag-per-event and fail-safe benches) on synthetic
runs (tests/cases/supervision.json), written as ngspice raw files and read back as the posts read
them, and on a garbled raw file."""
import json
from pathlib import Path

import pytest

from measure import dip, lost
from measure.common import MeasureError
from rawfile import grid, sampled, write_meta, write_raw

CASES = json.loads((Path(__file__).parent / "cases" / "supervision.json").read_text())
DIP, LOST = CASES["dip"], CASES["lost"]


def dip_run(tmp_path, fault, do=None, cut_us=None):
    do = do or [[0, 0], [802, 0]]
    g = grid([DIP["vin"], DIP["vout"], fault, do], DIP["tstop_us"], 16041)
    keep = g <= (cut_us or DIP["tstop_us"])
    write_raw(tmp_path / "dip.raw", {"time": g[keep] * 1e-6, "v(vin)": sampled(DIP["vin"], g)[keep],
                                     "v(vout)": sampled(DIP["vout"], g)[keep],
                                     "v(fault)": sampled(fault, g)[keep],
                                     "v(xdut.do)": sampled(do, g)[keep]})
    write_meta(tmp_path / "dip_meta.txt", {"tstop_s": DIP["tstop_us"] * 1e-6,
                                           "t_dip": DIP["t_dip_us"] * 1e-6,
                                           "t_end": DIP["t_end_us"] * 1e-6,
                                           "t_settled": DIP["t_settled_us"] * 1e-6})
    return tmp_path


def test_dip_one_interval(tmp_path):
    c = DIP["one_interval"]
    fig = dip.measure(dip_run(tmp_path, c["fault"], c["do"]))
    assert fig["intervals"] == c["intervals"]
    assert fig["t_release_us"] == pytest.approx(c["t_release_us"], abs=0.01)
    assert fig["do_intervals"] == c["do_intervals"]
    assert fig["do_gap_max_us"] == pytest.approx(c["do_gap_max_us"], abs=0.01)
    # released at 412.25 us, on the overshoot's way down: VOUT 3.3291 V there, 0.88% high
    assert fig["vout_error_pct"] == pytest.approx(c["vout_error_pct"], rel=1e-3)


def test_dip_counts_two_intervals(tmp_path):
    c = DIP["two_intervals"]
    assert dip.measure(dip_run(tmp_path, c["fault"]))["intervals"] == c["intervals"]


def test_dip_never_low_reads_vout_from_the_dip(tmp_path):
    # FAULT high throughout says that the rail is good: VOUT's overshoot to 3.36 V counts
    c = DIP["never_low"]
    fig = dip.measure(dip_run(tmp_path, c["fault"]))
    assert fig["intervals"] == 0
    assert fig["vout_error_pct"] == pytest.approx(c["vout_error_pct"], rel=1e-4)


def test_dip_low_at_the_end_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="still low"):
        dip.measure(dip_run(tmp_path, DIP["low_at_end"]["fault"]))


def test_dip_not_regulated_at_the_start_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="does not start regulated"):
        dip.measure(dip_run(tmp_path, [[0, 0.05], [160, 0.05], [161, 3.3], [802, 3.3]]))


def test_dip_power_up_before_t_settled_is_not_counted(tmp_path):
    # FAULT low through the power-up and released before t_settled: no interval of the dip's
    c = DIP["one_interval"]
    fault = [[0, 0.05], [100, 0.05], [101, 3.3]] + [p for p in c["fault"] if p[0] > 101]
    assert dip.measure(dip_run(tmp_path, fault, c["do"]))["intervals"] == c["intervals"]


def test_dip_truncated_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="short of its stop time"):
        dip.measure(dip_run(tmp_path, DIP["never_low"]["fault"], cut_us=700))


def lost_run(tmp_path, fault, cut_us=None):
    g = grid([LOST["vout"], fault], LOST["tstop_us"], 8001)
    keep = g <= (cut_us or LOST["tstop_us"])
    write_raw(tmp_path / "lost.raw", {"time": g[keep] * 1e-6,
                                      "v(vout)": sampled(LOST["vout"], g)[keep],
                                      "v(fault)": sampled(fault, g)[keep]})
    write_meta(tmp_path / "lost_meta.txt", {"tstop_s": LOST["tstop_us"] * 1e-6,
                                            "t_lose": LOST["t_lose_us"] * 1e-6,
                                            "t_settled": LOST["t_settled_us"] * 1e-6})
    return tmp_path


@pytest.mark.parametrize("name", ["held", "bounced", "never"])
def test_lost_low_after(tmp_path, name):
    c = LOST[name]
    fig = lost.measure(lost_run(tmp_path, c["fault"]))
    assert fig["low_after_us"] == pytest.approx(c["low_after_us"], abs=0.01)


def test_lost_not_regulated_at_the_start_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="does not start regulated"):
        lost.measure(lost_run(tmp_path, [[0, 0.04], [70, 0.04], [71, 3.3], [400, 3.3]]))


def test_lost_power_up_before_t_settled_is_not_counted(tmp_path):
    # FAULT low through the power-up and released before t_settled
    fault = [[0, 0.04], [30, 0.04], [31, 3.3]] + [p for p in LOST["held"]["fault"] if p[0] > 31]
    fig = lost.measure(lost_run(tmp_path, fault))
    assert fig["low_after_us"] == pytest.approx(LOST["held"]["low_after_us"], abs=0.01)


def test_lost_garbled_raw_fails(tmp_path):
    run = lost_run(tmp_path, LOST["held"]["fault"])
    (run / "lost.raw").write_bytes(b"Title: x\nNo. Variables: 3\nBinary:\n\x00\x01")
    with pytest.raises(MeasureError):
        lost.measure(run)
