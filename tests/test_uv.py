"""Tests of the uv post on synthetic runs (tests/cases/uv.json), written as ngspice raw files and
wrdata meta files and read back as the post reads them: the trip's known figure with DO low and UV
high, and the runs that must be errors (DO high or UV low at the trip, a fall before the slow drag
or too near the run's end, no fall, FAULT low at the end of the power-up's hold, a run cut short, a
garbled file), and a trip after a power-up that starts FAULT low."""
import json
from pathlib import Path

import pytest

from measure import uv
from measure.common import MeasureError
from rawfile import grid, sampled, write_meta, write_raw

C = json.loads((Path(__file__).parent / "cases" / "uv.json").read_text())


def uv_run(tmp_path, do="low", uvf="high_at_trip", fault="fault", cut_us=None):
    waves = {"v(vin)": C["vin"], "v(vout)": C["vout"], "v(fault)": C[fault],
             "v(xdut.do)": C[do], "v(xdut.uv)": C[uvf]}
    g = grid(list(waves.values()), C["tstop_us"], 19001)
    keep = g <= (cut_us or C["tstop_us"])
    write_raw(tmp_path / "uv.raw", {"time": g[keep] * 1e-6,
                                    **{k: sampled(v, g)[keep] for k, v in waves.items()}})
    write_meta(tmp_path / "uv_meta.txt", {"tstop_s": C["tstop_us"] * 1e-6,
                                          "t_hold": C["t_hold_us"] * 1e-6,
                                          "t_slow": C["t_slow_us"] * 1e-6})
    return tmp_path


def test_trip_from_uv(tmp_path):
    fig = uv.measure(uv_run(tmp_path))
    assert fig["trip_pct"] == pytest.approx(C["trip_pct"], abs=1e-3)
    assert fig["do_at_trip"] == 0
    assert fig["uv_at_trip"] == 1


def test_trip_after_a_power_up(tmp_path):
    fig = uv.measure(uv_run(tmp_path, fault="fault_powerup"))
    assert fig["trip_pct"] == pytest.approx(C["trip_pct"], abs=1e-3)


def test_do_high_before_the_trip_only_is_a_trip_from_uv(tmp_path):
    fig = uv.measure(uv_run(tmp_path, do="high_before_trip_only"))
    assert fig["trip_pct"] == pytest.approx(C["trip_pct"], abs=1e-3)
    assert (fig["do_at_trip"], fig["uv_at_trip"]) == (0, 1)


@pytest.mark.parametrize("do, uvf", [("high_at_trip", "low"), ("high_at_trip", "high_at_trip"),
                                     ("low", "low")])
def test_trip_not_from_uv_fails(tmp_path, do, uvf):
    with pytest.raises(MeasureError, match="not the undervoltage comparator's"):
        uv.measure(uv_run(tmp_path, do=do, uvf=uvf))


@pytest.mark.parametrize("fault, match", [("fault_early", "before the slow drag"),
                                          ("fault_late", "too near the run's end"),
                                          ("fault_low_at_hold", "low at the end of the power-up")])
def test_misplaced_fall_fails(tmp_path, fault, match):
    with pytest.raises(MeasureError, match=match):
        uv.measure(uv_run(tmp_path, fault=fault))


def test_no_fall_fails(tmp_path):
    with pytest.raises(MeasureError):
        uv.measure(uv_run(tmp_path, fault="fault_never"))


def test_truncated_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="short of its stop time"):
        uv.measure(uv_run(tmp_path, cut_us=6000))


def test_garbled_raw_fails(tmp_path):
    run = uv_run(tmp_path)
    (run / "uv.raw").write_bytes(b"Title: x\nNo. Variables: 6\nBinary:\n\x00\x01")
    with pytest.raises(MeasureError):
        uv.measure(run)
