"""Tests of the measurement code (measure/) on synthetic waveforms from tests/cases/.

Each raw file is written here in ngspice's binary form and read back through spicelib's RawRead,
as the bench posts read the decks' own files.
"""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import flag, iq, loop, regulation
from measure.common import MeasureError, crossings, first_crossing, load_raw, load_tran, low_intervals
from rawfile import pwl, write_injection, write_meta, write_raw

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
CROSS = json.loads((CASES / "crossings.json").read_text())


def wave(case):
    t_us, v = pwl(case["points"])
    return t_us * 1e-6, v


@pytest.mark.parametrize("case", CROSS["cases"], ids=lambda c: c["name"])
def test_crossings_in_either_order(tmp_path, case):
    t, v = wave(case)
    raw = write_raw(tmp_path / "c.raw", {"time": t, "v(fault)": v})
    data = load_tran(raw, ["v(fault)"], t[-1], "test")
    level = CROSS["level"]
    for direction in ("fall", "rise"):
        got = np.array(crossings(data["time"], data["v(fault)"], level, direction)) * 1e6
        assert got == pytest.approx(case[direction], abs=1e-6), direction


@pytest.mark.parametrize("case", CROSS["cases"], ids=lambda c: c["name"])
def test_low_intervals_count_a_low_start(case):
    t, v = wave(case)
    assert low_intervals(t, v, CROSS["level"]) == case["low_intervals"]


def test_missing_crossing_is_an_error():
    case = next(c for c in CROSS["cases"] if c["name"] == "never_low")
    t, v = wave(case)
    with pytest.raises(MeasureError, match="no fall of level 1.65"):
        first_crossing(t, v, 1.65, "fall", "never_low.raw", "test")


def regulation_run(tmp_path, fault_points, tstop_us=1300.0, cut_us=None, settled_us=0.0,
                   vout_before=None, ramp_us=None):
    t, vf = pwl(fault_points)
    t = t * 1e-6
    vout = 3.3 - 0.01 * np.sin(t * 2e4)
    if vout_before is not None:  # a power-up's VOUT, until ramp_us (t_settled unless given)
        vout = np.where(t < (ramp_us if ramp_us is not None else settled_us) * 1e-6, vout_before, vout)
    keep = t <= (cut_us if cut_us else tstop_us) * 1e-6
    write_raw(tmp_path / "regulation.raw", {"time": t[keep], "v(vout)": vout[keep],
                                           "v(fault)": vf[keep]})
    write_meta(tmp_path / "regulation_meta.txt",
               {"tstop_s": tstop_us * 1e-6, "t_settled": settled_us * 1e-6, "w0_from": 150e-6,
                "w0_to": 200e-6, "w25_from": 450e-6, "w25_to": 500e-6, "w50_from": 850e-6,
                "w50_to": 900e-6})
    return tmp_path


def test_regulation_fault_starting_low_counts_once(tmp_path):
    # FAULT low from t = 0 and never falling again is one low interval, not zero
    run = regulation_run(tmp_path, [[0, 0.0], [1300, 0.0]])
    assert regulation.measure(run)["fault_edges"] == 1


def test_regulation_clean_run(tmp_path):
    run = regulation_run(tmp_path, [[0, 3.3], [1300, 3.3]])
    fig = regulation.measure(run)
    assert fig["fault_edges"] == 0
    assert fig["vout_error_pct"] == pytest.approx(0.01 / 3.3 * 100, rel=1e-3)


def test_regulation_counts_from_t_settled(tmp_path):
    # the deck's power-up: VOUT at 0 V and FAULT low before t_settled count for nothing
    run = regulation_run(tmp_path, [[0, 0.0], [99, 0.0], [100, 3.3], [1300, 3.3]], settled_us=120.0,
                         vout_before=0.0)
    fig = regulation.measure(run)
    assert fig["fault_edges"] == 0
    assert fig["vout_error_pct"] == pytest.approx(0.01 / 3.3 * 100, rel=1e-3)


def test_regulation_fault_low_at_t_settled_counts_once(tmp_path):
    # FAULT still low at t_settled and released later is one low interval
    run = regulation_run(tmp_path, [[0, 0.0], [199, 0.0], [200, 3.3], [1300, 3.3]], settled_us=120.0,
                         vout_before=0.0)
    assert regulation.measure(run)["fault_edges"] == 1


def test_regulation_not_regulated_at_t_settled_is_an_error(tmp_path):
    # t_settled inside the power-up's ramp: VOUT still at 0 V there
    run = regulation_run(tmp_path, [[0, 3.3], [1300, 3.3]], settled_us=60.0, vout_before=0.0,
                         ramp_us=120.0)
    with pytest.raises(MeasureError, match="not regulated"):
        regulation.measure(run)


def test_truncated_transient_is_an_error(tmp_path):
    # a transient that stops short of its stop time is not measured as whole
    run = regulation_run(tmp_path, [[0, 3.3], [1300, 3.3]], cut_us=1000.0)
    with pytest.raises(MeasureError, match="short of its stop time"):
        regulation.measure(run)


def iq_run(tmp_path):
    t = np.linspace(0, 400e-6, 401)
    write_raw(tmp_path / "iq.raw", {"time": t, "i(vin)": np.full_like(t, -50e-6),
                                   "v(vout)": np.full_like(t, 3.3)})
    write_meta(tmp_path / "iq_meta.txt", {"tstop_s": 400e-6, "t_from": 200e-6})
    return tmp_path


def test_iq_reads_back(tmp_path):
    assert iq.measure(iq_run(tmp_path))["iq_ua"] == pytest.approx(50.0)


@pytest.mark.parametrize("damage", ["header", "cut", "empty"])
def test_garbled_raw_fails(tmp_path, damage):
    run = iq_run(tmp_path)
    raw = run / "iq.raw"
    data = raw.read_bytes()
    if damage == "header":
        data = data.replace(b"No. Points: 401", b"No. Points: 4x1").replace(b"Variables:", b"Varia#les:")
    elif damage == "cut":
        data = data[: len(data) // 2 + 3]
    else:
        data = b""
    raw.write_bytes(data)
    with pytest.raises(MeasureError):
        iq.measure(run)


def test_garbled_raw_fails_from_the_command_line(tmp_path):
    run = iq_run(tmp_path)
    (run / "run.log").write_bytes((ROOT / "tests" / "cases" / "ngspice_logs" / "clean.log").read_bytes())
    (run / "iq.raw").write_bytes(b"Title: garbage\n\x00\x01\x02 not a raw file")
    proc = subprocess.run([sys.executable, "-m", "measure.iq", str(run)], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "iq.raw" in proc.stderr
    assert "iq_ua =" not in proc.stdout


def loop_run(tmp_path, vout=3.3, eao=3.0, vin=5.0, clamp_l=5.0):
    f = np.logspace(-2, 8, 401)
    s = 2j * np.pi * f
    t = 1000 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 300e3)))
    write_injection(tmp_path, "loop", "fbd", "fba", "vinj", t, f)
    for name in ("loop_opv.txt", "loop_opi.txt"):
        write_meta(tmp_path / name, {"op_vin": vin, "op_vout": vout, "op_eao": eao,
                                     "op_clamp_l": clamp_l})
    return tmp_path, f, t


def test_loop_phase_margin_of_a_known_loop(tmp_path):
    run, f, t = loop_run(tmp_path)
    # the same loop on a fine grid
    ff = np.logspace(4, 7, 300001)
    s = 2j * np.pi * ff
    tt = 1000 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 300e3)))
    k = np.argmin(np.abs(np.abs(tt) - 1))
    fig = loop.measure(run)
    assert fig["crossover_khz"] == pytest.approx(ff[k] / 1e3, rel=0.01)
    assert fig["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(tt[k])), abs=0.5)


def test_double_injection_reads_a_loaded_break_node(tmp_path):
    # tests/cases/loopgain/two_pole_break.sp in ngspice: a two-pole loop whose break node carries a
    # 5 pF gate fed through 100 kohm. Double injection reads the known margin; the inductor break,
    # which leaves the driving node unloaded, misses the third pole and reads about 15 deg high.
    deck = CASES / "loopgain" / "two_pole_break.sp"
    (tmp_path / deck.name).write_text(deck.read_text())
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    ff = np.logspace(3, 7, 400001)
    s = 2j * np.pi * ff
    known = 1000 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 300e3)) * (1 + s * 100e3 * 5e-12))
    k = np.argmin(np.abs(np.abs(known) - 1))
    known_pm = 180 + np.degrees(np.angle(known[k]))
    f, t = loop.injected_loop_gain(tmp_path, "two_pole", "d", "l", "vinj")
    fig = loop.margins(f, t, tmp_path)
    assert fig["pm_deg"] == pytest.approx(known_pm, abs=0.2)
    assert fig["crossover_khz"] == pytest.approx(ff[k] / 1e3, rel=0.01)
    old = load_raw(tmp_path / "two_pole_acv.raw", ["frequency", "v(do)", "v(lo)"], "test")
    old_pm = loop.margins(np.real(old["frequency"]), -old["v(do)"] / old["v(lo)"], tmp_path)["pm_deg"]
    assert old_pm > known_pm + 10


def test_loop_refuses_a_wrong_operating_point_of_the_second_run(tmp_path):
    # each AC run solves its own operating point: the current run's is checked too
    run, _, _ = loop_run(tmp_path)
    write_meta(run / "loop_opi.txt", {"op_vin": 5.0, "op_vout": 3.25, "op_eao": 3.0, "op_clamp_l": 5.0})
    with pytest.raises(MeasureError, match="loop_opi.txt: operating point"):
        loop.measure(run)


def test_double_injection_runs_on_other_frequencies_fail(tmp_path):
    run, f, t = loop_run(tmp_path)
    write_raw(tmp_path / "loop_aci.raw", {"frequency": f * 1.01, "i(vinj)": np.ones_like(t)},
              plotname="AC Analysis")
    with pytest.raises(MeasureError, match="frequencies"):
        loop.measure(run)


def test_double_injection_without_its_current_run_fails(tmp_path):
    run, _, _ = loop_run(tmp_path)
    (run / "loop_aci.raw").unlink()
    with pytest.raises(MeasureError, match="loop_aci.raw"):
        loop.measure(run)


@pytest.mark.parametrize("op", [{"vout": 3.25}, {"eao": 4.9}, {"eao": 0.1}, {"clamp_l": 3.5}])
def test_loop_refuses_a_wrong_operating_point(tmp_path, op):
    # an AC run off the regulated point is not a phase margin
    run, _, _ = loop_run(tmp_path, **op)
    with pytest.raises(MeasureError, match="operating point"):
        loop.measure(run)


FLAG = json.loads((CASES / "flag_ramps.json").read_text())


def flag_runs(tmp_path, drop_fall_in=None, meta_rate=None, low_until=None, grid_after_fall=False):
    """low_until: FAULT held low from t = 0 to this time in every run (the release delay after an
    operating point found as a transient one). The deck's 20 ns grid spans 2 us before FAULT's fall
    to 6 us after it, or starts 1 us after the fall (grid_after_fall)."""
    c = FLAG
    v0, vlow = c["vin_start"], c["vin_low"]
    # run 4 is the delay run, a 1 V/ms fall like run 1
    for k, rate in enumerate([*c["rates_vps"], c["rates_vps"][0]], start=1):
        lag = c["lag_k"] * np.sqrt(rate)
        t1 = 200e-6
        t6 = t1 + (v0 - vlow) / rate
        t7 = t6 + 50e-6
        t10 = t7 + (v0 - vlow) / rate
        tstop = t10 + 100e-6
        fall = t1 + (v0 - 3.3 - (c["vl0"] - lag)) / rate
        rise = t7 + (3.3 + c["vh0"] + lag - vlow) / rate
        # FAULT's edges take 2 ns and cross 1.65 V at their midpoints, the times above
        edges = [fall - 1e-9, fall + 1e-9, rise - 1e-9, rise + 1e-9]
        t = np.union1d(np.linspace(0, tstop, 200001), [t1, t6, t7, t10, tstop, *edges])
        vin = np.interp(t, [0, t1, t6, t7, t10, tstop], [v0, v0, vlow, vlow, v0, v0])
        vout = np.minimum(3.3, vin - c["dropout"])
        fault = np.interp(t, [0, *edges, tstop], [3.3, 3.3, 0.0, 0.0, 3.3, 3.3])
        if drop_fall_in == k:
            fault = np.full_like(t, 3.3)
        if low_until is not None:
            fault = np.where(t < low_until, 0.05, fault)
        write_raw(tmp_path / f"flag_run{k}.raw", {"time": t, "v(vin)": vin, "v(vout)": vout,
                                                 "v(fault)": fault})
        write_meta(tmp_path / f"flag_meta{k}.txt",
                   {"tstop_s": tstop, "rate_vps": (meta_rate or {}).get(k, rate),
                    "reg_from": 150e-6, "reg_to": t1,
                    "t2": t1, "t6": t6, "t7": t7, "t10": t10,
                    "grid_from": fall + (1e-6 if grid_after_fall else -2e-6),
                    "grid_to": fall + (9e-6 if grid_after_fall else 6e-6)})
    return tmp_path


def test_flag_extrapolates_to_the_static_thresholds(tmp_path):
    # the ramp lag must not widen the hysteresis or shorten the delay
    fig = flag.measure(flag_runs(tmp_path))
    c = FLAG
    assert fig["vl_mv"] == pytest.approx(1e3 * c["vl0"], abs=0.01)
    assert fig["vh_mv"] == pytest.approx(1e3 * c["vh0"], abs=0.01)
    assert fig["hyst_mv"] == pytest.approx(1e3 * (c["vh0"] - c["vl0"]), abs=0.02)
    assert fig["vl_ratio"] == pytest.approx(c["vl0"] / c["dropout"], rel=1e-3)
    assert fig["dropout_mv"] == pytest.approx(1e3 * c["dropout"], abs=0.01)
    r1 = c["rates_vps"][0]
    assert fig["fault_delay_us"] == pytest.approx(1e6 * c["lag_k"] * np.sqrt(r1) / r1, rel=0.01)
    # the readings at each rate are wider than the static hysteresis, as the lag makes them
    assert fig["hyst_rate2_mv"] > fig["hyst_mv"] and fig["hyst_rate3_mv"] > fig["hyst_mv"]


def test_flag_low_while_released_after_the_operating_point_counts(tmp_path):
    # FAULT low for its release delay after t = 0, high through the 50 us before the fall
    fig = flag.measure(flag_runs(tmp_path, low_until=20e-6))
    assert fig["vl_mv"] == pytest.approx(1e3 * FLAG["vl0"], abs=0.01)


def test_flag_low_in_the_regulated_window_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="FAULT is low before the fall begins"):
        flag.measure(flag_runs(tmp_path, low_until=160e-6))


def test_flag_missing_fall_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="flag_run3.raw: no fall"):
        flag.measure(flag_runs(tmp_path, drop_fall_in=3))


def test_flag_fall_off_the_delay_grid_is_an_error(tmp_path):
    # FAULT's fall read where the time step may be 1 us must not give a delay
    with pytest.raises(MeasureError, match="outside the 20 ns grid"):
        flag.measure(flag_runs(tmp_path, grid_after_fall=True))


def test_flag_crossing_off_the_slow_window_is_an_error(tmp_path):
    # run 2 says it crossed at 50 V/s, but its VIN moved at 25 V/s there: a threshold outside the
    # slow window must not be extrapolated as if it were read slowly
    with pytest.raises(MeasureError, match="outside the slow window"):
        flag.measure(flag_runs(tmp_path, meta_rate={2: 25.0}))
