"""Tests of the replica bench's post (measure/replica.py) on synthetic operating points
(tests/cases/replica.json), written as ngspice raw files, and on a truncated raw file."""
import json
from pathlib import Path

import numpy as np
import pytest

from measure import replica
from measure.common import MeasureError
from rawfile import write_raw

CASES = json.loads((Path(__file__).parent / "cases" / "replica.json").read_text())


def point(tmp_path, case, points=1, truncate=False):
    traces = {n: np.full(points, CASES[case][n]) for n in replica.NAMES}
    path = write_raw(tmp_path / "replica.raw", traces, plotname="Operating Point")
    if truncate:
        data = path.read_bytes()
        path.write_bytes(data[:-12])
    return tmp_path


@pytest.mark.parametrize("case", ["held", "low_ratio"])
def test_replica_ratio_known_answer(tmp_path, case):
    fig = replica.measure(point(tmp_path, case))
    assert fig["ratio"] == pytest.approx(CASES[case]["ratio"], abs=1e-5)
    assert fig["ipass_ma"] == pytest.approx(1e3 * CASES[case]["i(vpass)"])


def test_replica_dr_offset_read(tmp_path):
    fig = replica.measure(point(tmp_path, "held"))
    assert fig["dr_mv"] == pytest.approx(CASES["held"]["dr_mv"], abs=1e-6)


def test_replica_vout_not_held_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="not held at 3.3 V"):
        replica.measure(point(tmp_path, "vout_off"))


def test_replica_dr_not_held_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="the hold loop does not hold it"):
        replica.measure(point(tmp_path, "dr_off"))


def test_replica_reversed_current_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="do not both flow out"):
        replica.measure(point(tmp_path, "reversed"))


def test_replica_more_than_one_point_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="not one operating point"):
        replica.measure(point(tmp_path, "held", points=3))


def test_replica_truncated_raw_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="replica.raw"):
        replica.measure(point(tmp_path, "held", truncate=True))


def test_replica_missing_raw_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        replica.measure(tmp_path)
