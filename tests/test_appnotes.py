"""Tests of the faulthold and reverse posts on synthetic runs (tests/cases/appnotes/), written as
ngspice raw files and read back as the posts read them, and on a garbled raw file."""
import json
from pathlib import Path

import pytest

from measure import faulthold, reverse
from measure.common import MeasureError
from rawfile import grid, sampled, write_meta, write_raw

CASE_DIR = Path(__file__).parent / "cases" / "appnotes"
CASES = json.loads((CASE_DIR / "appnotes.json").read_text())


def faulthold_run(tmp_path, fault=None, cut_us=None):
    c = CASES["faulthold"]
    fault = fault or c["fault"]
    g = grid([c["vin"], c["vout"], fault], c["tstop_us"], 20001)
    keep = g <= (cut_us or c["tstop_us"])
    write_raw(tmp_path / "faulthold.raw", {"time": g[keep] * 1e-6,
                                           "v(vin)": sampled(c["vin"], g)[keep],
                                           "v(vout)": sampled(c["vout"], g)[keep],
                                           "v(fault)": sampled(fault, g)[keep]})
    write_meta(tmp_path / "faulthold_meta.txt", {"tstop_s": c["tstop_us"] * 1e-6,
                                                 "t_slow": 2.2e-3})
    return tmp_path


def test_faulthold_figures(tmp_path):
    c = CASES["faulthold"]
    fig = faulthold.measure(faulthold_run(tmp_path))
    assert fig["vin_fall_v"] == pytest.approx(c["vin_fall_v"], abs=1e-3)
    assert fig["vin_release_v"] == pytest.approx(c["vin_release_v"], abs=1e-3)
    assert fig["low_again"] == 0


def test_faulthold_first_release_counts(tmp_path):
    # FAULT let go once at VIN 2 V and came back: the figure is the first release, not the last
    c = CASES["faulthold_gap"]
    fig = faulthold.measure(faulthold_run(tmp_path, fault=c["fault"]))
    assert fig["vin_release_v"] == pytest.approx(c["vin_release_v"], abs=1e-3)
    assert fig["low_again"] == c["low_again"]


def test_faulthold_never_low_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="no fall"):
        faulthold.measure(faulthold_run(tmp_path, fault=[[0, 3.3], [32200, 3.3]]))


def test_faulthold_never_released_is_an_error(tmp_path):
    run = faulthold_run(tmp_path, fault=[[0, 3.3], [1500, 3.3], [1501, 0.05], [32200, 0.05]])
    with pytest.raises(MeasureError, match="no rise"):
        faulthold.measure(run)


def test_faulthold_low_from_the_start_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="low at the start"):
        faulthold.measure(faulthold_run(tmp_path, fault=[[0, 0.05], [32200, 0.05]]))


def test_faulthold_truncated_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="short of its stop time"):
        faulthold.measure(faulthold_run(tmp_path, cut_us=20000))


def test_faulthold_garbled_raw_fails(tmp_path):
    faulthold_run(tmp_path)
    # the header promises every point; the binary part stops a little after its start
    raw = tmp_path / "faulthold.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[:data.index(b"Binary:\n") + 8 + 2000])
    with pytest.raises(MeasureError, match="unreadable raw file|unequal length|NaN"):
        faulthold.measure(tmp_path)


def reverse_run(tmp_path, open_ihold=None, drop=None):
    c = CASES["reverse"]
    for case in ("open", "short"):
        if case == drop:
            continue
        w = c[case]
        ihold = open_ihold if (case == "open" and open_ihold) else w["ihold_ma"]
        g = grid([w["vin"], ihold], c["tstop_us"], 20001)
        # the holding source delivers current out of its + node: i(vhold) is negative
        write_raw(tmp_path / f"reverse_{case}.raw", {"time": g * 1e-6,
                                                     "v(vin)": sampled(w["vin"], g),
                                                     "i(vhold)": -sampled(ihold, g) * 1e-3})
    write_meta(tmp_path / "reverse_meta.txt", {"tstop_s": c["tstop_us"] * 1e-6,
                                               "t_from": c["t_from_us"] * 1e-6})
    return tmp_path


def test_reverse_figures(tmp_path):
    c = CASES["reverse"]
    fig = reverse.measure(reverse_run(tmp_path))
    for case in ("open", "short"):
        assert fig[f"irev_{case}_ma"] == pytest.approx(c[case]["irev_ma"], rel=1e-6)
        assert fig[f"vin_{case}_v"] == pytest.approx(c[case]["vin_v"], rel=1e-6)


def test_reverse_unsettled_is_an_error(tmp_path):
    # the reverse current still falling through the window
    run = reverse_run(tmp_path, open_ihold=[[0, 0.0], [100, 30.0], [1000, 0.3]])
    with pytest.raises(MeasureError, match="still moving"):
        reverse.measure(run)


def test_reverse_missing_run_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        reverse.measure(reverse_run(tmp_path, drop="short"))


def test_reverse_garbled_meta_fails(tmp_path):
    reverse_run(tmp_path)
    (tmp_path / "reverse_meta.txt").write_text("scale tstop_s t_from\n0 1e-3 9o0e-6\n")
    with pytest.raises(MeasureError, match="unparsed meta line"):
        reverse.measure(tmp_path)
