"""Tests of the otsense post on synthetic runs (tests/cases/otsense.json), written as ngspice raw
files and wrdata meta files and read back as the post reads them: the figures worked out from the
runs' temperatures and the bisection's steps, and the runs that must be errors (a garbled file, a
wrong starting state, a missing run, a run cut short, a NaN, a search whose end runs do not close
its bracket, a missing scope file), and the 125 C run alone when the scope file says so."""
import json
from pathlib import Path

import numpy as np
import pytest

from measure import otsense
from measure.common import MeasureError
from rawfile import grid, sampled, write_meta, write_raw

CASE = json.loads((Path(__file__).parent / "cases" / "otsense.json").read_text())
VIN = CASE["vin"]
TSTOP = CASE["tstop_us"]
MAX_POINTS = 5000.0


def write_run(folder, name, temp_c, start_set, end_set=None, ot=None, out=None, fault=None,
              iq=None, cut_us=None, nan=False, x=None, stopped=False, vp=1.1):
    """One run: OT (and OUT) from its start state to its end state at 50 us, unless given; X, the
    NOR's output, is OT's complement unless given. The deck's bound on time points is MAX_POINTS,
    or, for a run that the bound stopped, the points the run holds."""
    if ot is None:
        a, b = (VIN if start_set else 0.0), (VIN if end_set else 0.0)
        ot = [[0, a], [50, a], [50.5, b], [TSTOP, b]]
    out = out or ot
    x = x or [[t, VIN - v] for t, v in ot]
    fault = fault or [[0, 3.3], [TSTOP, 3.3]]
    iq = iq or [[0, 4.0], [TSTOP, 4.0]]
    g = grid([ot, out, x, fault, iq], TSTOP, 2001)
    keep = g <= (cut_us or TSTOP)
    traces = {"time": g[keep] * 1e-6, "v(vin)": np.full(keep.sum(), VIN),
              "v(ot)": sampled(ot, g)[keep], "v(xdut.out)": sampled(out, g)[keep],
              "v(xdut.x)": sampled(x, g)[keep],
              "v(fault)": sampled(fault, g)[keep], "i(vsen)": sampled(iq, g)[keep] * 1e-6,
              "v(vref)": np.full(keep.sum(), 1.2), "v(xdut.vp)": np.full(keep.sum(), vp)}
    if nan:
        traces["v(ot)"][len(traces["v(ot)"]) // 2] = np.nan
    write_raw(folder / f"otsense_{name}.raw", traces)
    write_meta(folder / f"otsense_{name}_meta.txt",
               {"temp_c": temp_c, "ot_start": 1.0 if start_set else 0.0, "tstop_s": TSTOP * 1e-6,
                "max_points": float(keep.sum()) if stopped else MAX_POINTS})


def bench(folder, skip=(), **change):
    """The whole set of runs of one corner, with one run changed or left out."""
    write_meta(folder / "otsense_scope_meta.txt", {"only_hot": 0.0})
    runs = {}
    for k, (t, s) in enumerate(CASE["rise"]):
        runs[f"rise{k}"] = dict(temp_c=t, start_set=False, end_set=s)
    for k, (t, s) in enumerate(CASE["fall"]):
        runs[f"fall{k}"] = dict(temp_c=t, start_set=True, end_set=s)
    runs["iq"] = dict(temp_c=27, start_set=False, end_set=False, iq=CASE["iq_ua_points"])
    runs["hot"] = dict(temp_c=125, start_set=False, end_set=CASE["hot_set"])
    runs["delay"] = dict(temp_c=CASE["delay_temp_c"], start_set=False, ot=CASE["delay_ot"],
                         fault=CASE["delay_fault"])
    for name, kw in change.items():
        runs[name].update(kw)
    for name, kw in runs.items():
        if name not in skip:
            write_run(folder, name, **kw)
    return folder


def test_figures_worked_by_hand(tmp_path):
    fig = otsense.measure(bench(tmp_path))
    for name, value in CASE["figures"].items():
        assert fig[name] == pytest.approx(value, rel=1e-6, abs=1e-6), name


def test_ot_set_at_125_reads_one(tmp_path):
    assert otsense.measure(bench(tmp_path, hot=dict(end_set=True)))["ot_at_125"] == 1


def test_garbled_raw_file_is_an_error(tmp_path):
    bench(tmp_path)
    raw = tmp_path / "otsense_rise3.raw"
    raw.write_bytes(raw.read_bytes()[:300] + b"\x00garbled" * 40)
    with pytest.raises(MeasureError, match="rise3"):
        otsense.measure(tmp_path)


def test_wrong_starting_state_is_an_error(tmp_path):
    # a release run that starts with OT clear although it asks for OT set
    with pytest.raises(MeasureError, match="not set as the run asks"):
        otsense.measure(bench(tmp_path, fall4=dict(ot=[[0, 0.0], [TSTOP, VIN]])))


def test_comparator_output_not_in_its_state_is_an_error(tmp_path):
    ot = [[0, 0.0], [TSTOP, 0.0]]
    with pytest.raises(MeasureError, match="xdut.out"):
        otsense.measure(bench(tmp_path, rise2=dict(ot=ot, out=[[0, VIN], [TSTOP, 0.0]])))


def test_hysteresis_switch_not_in_its_state_is_an_error(tmp_path):
    # a rise run held clear at OT and OUT, but with X low: RTH in the string, as the operating
    # point left it at ss, VIN 5.5 V, before X was held too
    ot = [[0, 0.0], [TSTOP, 0.0]]
    with pytest.raises(MeasureError, match="xdut.x"):
        otsense.measure(bench(tmp_path, rise2=dict(ot=ot, x=[[0, 0.0], [TSTOP, VIN]])))


def test_missing_run_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="rise7"):
        otsense.measure(bench(tmp_path, skip=("rise7",)))


def test_missing_delay_run_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="delay"):
        otsense.measure(bench(tmp_path, skip=("delay",)))


def test_aborted_run_is_an_error(tmp_path):
    # a run that stopped at 168 C ("Vsat not positive") leaves a transient short of its stop time
    with pytest.raises(MeasureError, match="short of its stop time"):
        otsense.measure(bench(tmp_path, rise4=dict(cut_us=12)))


def test_run_stopped_by_the_point_bound_is_an_error(tmp_path):
    # a stall: the deck's bound stopped the run at 167.5 C, 4.2 us into its 100 us
    with pytest.raises(MeasureError, match="stopped at the deck's bound of .* at 167.5 C"):
        otsense.measure(bench(tmp_path, rise5=dict(temp_c=167.5, cut_us=4.2, stopped=True)))


def test_short_run_under_the_point_bound_is_still_an_error(tmp_path):
    with pytest.raises(MeasureError, match="short of its stop time"):
        otsense.measure(bench(tmp_path, rise5=dict(cut_us=4.2)))


def test_nan_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="NaN"):
        otsense.measure(bench(tmp_path, fall6=dict(nan=True)))


def test_ot_clear_at_the_search_top_is_an_error(tmp_path):
    # OT never rises by 190 C: no trip figure, an error
    with pytest.raises(MeasureError, match="clear at the search's high end"):
        otsense.measure(bench(tmp_path, rise1=dict(end_set=False)))


def test_unordered_runs_are_an_error(tmp_path):
    # set at 150.625 C but clear at 154.84375 C: not a threshold
    with pytest.raises(MeasureError, match="not ordered"):
        otsense.measure(bench(tmp_path, rise5=dict(end_set=True)))


def test_iq_run_with_ot_set_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="iq_ua"):
        otsense.measure(bench(tmp_path, iq=dict(end_set=True)))


def test_delay_from_ots_start_when_fault_falls_before_ot_is_half_way(tmp_path):
    # OT creeps up over 100 ns; FAULT falls at 20.06 us, while OT is at 2 V, under VIN/2
    ot = [[0, 0], [20.0, 0], [20.1, 5.0], [100, 5.0]]
    fault = [[0, 3.3], [20.05, 3.3], [20.07, 0.0], [100, 0.0]]
    fig = otsense.measure(bench(tmp_path, delay=dict(ot=ot, fault=fault)))
    assert fig["fault_delay_us"] == pytest.approx(20.0597 - 20.01, abs=2e-3)


def test_delay_without_fault_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="FAULT never falls"):
        otsense.measure(bench(tmp_path, delay=dict(fault=[[0, 3.3], [TSTOP, 3.3]])))


def test_only_hot_gives_the_125_c_figure_alone(tmp_path):
    write_meta(tmp_path / "otsense_scope_meta.txt", {"only_hot": 1.0})
    write_run(tmp_path, "hot", 125, False, end_set=False, vp=1.15)
    fig = otsense.measure(tmp_path)
    assert set(fig) == {"ot_at_125", "margin_125_mv"}
    assert fig["ot_at_125"] == 0.0
    assert fig["margin_125_mv"] == pytest.approx(50.0, abs=1e-6)
    write_run(tmp_path, "hot", 125, False, end_set=True)
    assert otsense.measure(tmp_path)["ot_at_125"] == 1.0


def test_only_hot_without_its_run_is_an_error(tmp_path):
    write_meta(tmp_path / "otsense_scope_meta.txt", {"only_hot": 1.0})
    with pytest.raises(MeasureError):
        otsense.measure(tmp_path)


def test_missing_scope_file_is_an_error(tmp_path):
    bench(tmp_path)
    (tmp_path / "otsense_scope_meta.txt").unlink()
    with pytest.raises(MeasureError, match="no such meta file"):
        otsense.measure(tmp_path)
