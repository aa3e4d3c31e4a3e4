"""Tests of the detector bench's post (measure/detector.py) on synthetic runs from tests/cases/."""
import json
from pathlib import Path

import numpy as np
import pytest

from measure import detector
from measure.common import MeasureError
from rawfile import write_meta, write_raw

CASE = json.loads((Path(__file__).parent / "cases" / "detector_ramps.json").read_text())


def runs(tmp_path, drop_rise_in=None, start_high=False, truncate=None):
    c = CASE
    v0, va, vb, rf = c["vin_start"], 3.7, 3.3, 1000.0
    for k, rate in enumerate(c["rates_vps"], start=1):
        lag = c["lag_k"] * np.sqrt(rate)
        t1 = 100e-6
        t2 = t1 + (v0 - va) / rf
        t3 = t2 + (va - vb) / rate
        t4 = t3 + 200e-6
        t5 = t4 + (va - vb) / rate
        t6 = t5 + (v0 - va) / rf
        tstop = t6 + 100e-6
        rise = t2 + (va - 3.3 - (c["vl0"] - lag)) / rate
        fall = t4 + (3.3 + c["vh0"] + lag - vb) / rate
        # DO's edges take 2 ns and cross VIN/2 at their midpoints, the times above
        edges = [rise - 1e-9, rise + 1e-9, fall - 1e-9, fall + 1e-9]
        t = np.union1d(np.linspace(0, tstop, 100001), [t1, t2, t3, t4, t5, t6, tstop, *edges])
        vin = np.interp(t, [0, t1, t2, t3, t4, t5, t6, tstop], [v0, v0, va, vb, vb, va, v0, v0])
        high = np.interp(t, [0, *edges, tstop], [0, 0, 1, 1, 0, 0])
        if drop_rise_in == k:
            high = np.zeros_like(t)
        if start_high:
            high[0] = 1
        path = write_raw(tmp_path / f"detector_run{k}.raw",
                         {"time": t, "v(vin)": vin, "v(vout)": np.full_like(t, 3.3),
                          "v(do)": high * vin})
        if truncate == k:
            data = path.read_bytes()
            path.write_bytes(data[: len(data) * 2 // 3])
        write_meta(tmp_path / f"detector_meta{k}.txt",
                   {"tstop_s": tstop, "rate_vps": rate, "t2": t2, "t3": t3, "t4": t4, "t5": t5})
    return tmp_path


def test_detector_extrapolates_to_the_static_thresholds(tmp_path):
    fig = detector.measure(runs(tmp_path))
    assert fig["vl_mv"] == pytest.approx(1e3 * CASE["vl0"], abs=0.01)
    assert fig["vh_mv"] == pytest.approx(1e3 * CASE["vh0"], abs=0.01)
    assert fig["hyst_mv"] == pytest.approx(1e3 * (CASE["vh0"] - CASE["vl0"]), abs=0.02)
    assert fig["hyst_rate1_mv"] > fig["hyst_rate2_mv"] > fig["hyst_mv"]


def test_detector_missing_rise_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="detector_run2.raw: no rise"):
        detector.measure(runs(tmp_path, drop_rise_in=2))


def test_detector_do_starting_high_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="DO starts high"):
        detector.measure(runs(tmp_path, start_high=True))


def test_detector_truncated_raw_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="detector_run1.raw"):
        detector.measure(runs(tmp_path, truncate=1))
