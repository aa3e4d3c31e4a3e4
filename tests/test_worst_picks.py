"""The worst picks of the regulation and startup posts and of the datasheet writer, on unequal
deviations on both sides and in both orders (tests/cases/worst_picks.json): a 2.5% dip with a 1%
peak and a 2.5% peak with a 1% dip, and records whose worst is neither first nor last."""
import itertools
import json
import sys
from pathlib import Path

import pytest

from measure import regulation, startup
from rawfile import grid, sampled, write_meta, write_raw

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402

CASES = json.loads((Path(__file__).parent / "cases" / "worst_picks.json").read_text())
ORDERS = list(CASES["regulation"])


@pytest.mark.parametrize("order", ORDERS)
def test_regulation_reads_the_larger_deviation_either_side(tmp_path, order):
    case = CASES["regulation"][order]
    g = grid([case["vout"]], 1300, 26001)
    write_raw(tmp_path / "regulation.raw", {"time": g * 1e-6, "v(vout)": sampled(case["vout"], g),
                                           "v(fault)": sampled([[0, 3.3], [1300, 3.3]], g)})
    write_meta(tmp_path / "regulation_meta.txt",
               {"tstop_s": 1300e-6, "t_settled": 0.0, "w0_from": 150e-6, "w0_to": 200e-6,
                "w25_from": 450e-6, "w25_to": 500e-6, "w50_from": 850e-6, "w50_to": 900e-6})
    fig = regulation.measure(tmp_path)
    assert fig["vout_error_pct"] == pytest.approx(case["vout_error_pct"], rel=1e-4)
    assert fig["vout_min_v"] == pytest.approx(case["vout_min_v"], abs=1e-6)
    assert fig["vout_max_v"] == pytest.approx(case["vout_max_v"], abs=1e-6)


@pytest.mark.parametrize("order", ORDERS)
def test_startup_reads_the_larger_deviation_either_side(tmp_path, order):
    case = CASES["startup"][order]
    fault = [[0, 3.3], [2, 3.3], [3, 0.05], [100, 0.05], [101, 3.3], [1210, 3.3]]
    iin = [[0, 0.0], [10, 0.1], [60, 0.001], [1210, 0.001]]
    g = grid([case["vout"], fault, iin], 1210, 24201)
    write_raw(tmp_path / "startup.raw", {"time": g * 1e-6, "v(vout)": sampled(case["vout"], g),
                                         "v(fault)": sampled(fault, g),
                                         "i(vin)": -sampled(iin, g)})
    write_meta(tmp_path / "startup_meta.txt", {"tstop_s": 1210e-6, "t_ramp_end": 10e-6})
    fig = startup.measure(tmp_path)
    assert fig["vout_error_pct"] == pytest.approx(case["vout_error_pct"], rel=1e-4)


def orders(records):
    """The records as listed, reversed, and with the worst ones moved to each end."""
    yield records
    yield records[::-1]
    for perm in itertools.islice(itertools.permutations(records), 0, None, 97):
        yield list(perm)


@pytest.mark.parametrize("lowest", [True, False])
def test_datasheet_worst_by_takes_the_worst_of_each_key_in_any_order(lowest):
    want = CASES["worst_by_esr_lowest" if lowest else "worst_by_esr_highest"]
    for recs in orders(CASES["records"]):
        got = datasheet.worst_by(recs, "esr", lowest=lowest)
        assert {k: r["where"] for k, r in got.items()} == want


@pytest.mark.parametrize("lowest", [True, False])
def test_datasheet_worst_text_takes_the_extreme_in_any_order(lowest):
    values = {"phase_margin": None}
    want = CASES["lowest" if lowest else "highest"]
    run = type("Run", (), {"folder": Path("runs")})()
    for recs in orders(CASES["records"]):
        values["phase_margin"] = recs
        assert datasheet.worst_text(values, "phase_margin", run, "deg", lowest=lowest) == want
