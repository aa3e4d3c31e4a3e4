"""Tests of the startup, recovery, sensehold, limitloop and ilimit posts on synthetic runs
(tests/cases/core_posts.json), written as ngspice raw files and read back as the posts read them."""
import json
from pathlib import Path

import numpy as np
import pytest

from measure import ilimit, limitloop, recovery, sensehold, startup
from measure.common import MeasureError
from rawfile import grid, sampled, write_injection, write_meta, write_raw

CASES = json.loads((Path(__file__).parent / "cases" / "core_posts.json").read_text())


def startup_run(tmp_path, fault=None, cut_us=None, vout=None):
    c = CASES["startup"]
    fault = fault or c["fault"]
    vout = vout or c["vout"]
    g = grid([c["vout"], fault, c["iin"]], c["tstop_us"], 40001)
    keep = g <= (cut_us or c["tstop_us"])
    # the supply's draw is -i(vin) in ngspice's sign
    write_raw(tmp_path / "startup.raw", {"time": g[keep] * 1e-6, "v(vout)": sampled(vout, g)[keep],
                                         "v(fault)": sampled(fault, g)[keep],
                                         "i(vin)": -sampled(c["iin"], g)[keep]})
    write_meta(tmp_path / "startup_meta.txt", {"tstop_s": c["tstop_us"] * 1e-6,
                                               "t_ramp_end": c["t_ramp_end_us"] * 1e-6})
    return tmp_path


def test_startup_figures(tmp_path):
    c = CASES["startup"]
    fig = startup.measure(startup_run(tmp_path))
    assert fig["vout_error_pct"] == pytest.approx(c["vout_error_pct"], rel=1e-4)
    assert fig["fault_edges"] == c["fault_edges"]
    assert fig["iin_peak_ma"] == pytest.approx(c["iin_peak_ma"], rel=1e-6)
    assert fig["t_band_us"] == pytest.approx(c["t_band_us"], abs=0.01)


def test_startup_counts_a_fall_after_the_release(tmp_path):
    fig = startup.measure(startup_run(tmp_path, fault=CASES["startup_second_fall"]["fault"]))
    assert fig["fault_edges"] == CASES["startup_second_fall"]["fault_edges"]


def test_startup_without_a_release_is_an_error(tmp_path):
    # FAULT pulled low at power-up and never released: no release to count from
    run = startup_run(tmp_path, fault=[[0, 3.3], [2, 3.3], [3, 0.05], [1210, 0.05]])
    with pytest.raises(MeasureError, match="never released"):
        startup.measure(run)


def test_startup_vout_never_in_band_is_an_error(tmp_path):
    run = startup_run(tmp_path, vout=[[0, 0.0], [1210, 2.9]])
    with pytest.raises(MeasureError, match="never enters"):
        startup.measure(run)


def test_startup_truncated_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="short of its stop time"):
        startup.measure(startup_run(tmp_path, cut_us=900))


def recovery_run(tmp_path, fault=None):
    c = CASES["recovery"]
    fault = fault or c["fault"]
    g = grid([c["vin"], c["vout"], fault], c["tstop_us"], 40001)
    write_raw(tmp_path / "recovery.raw", {"time": g * 1e-6, "v(vin)": sampled(c["vin"], g),
                                          "v(vout)": sampled(c["vout"], g),
                                          "v(fault)": sampled(fault, g)})
    write_meta(tmp_path / "recovery_meta.txt", {"tstop_s": c["tstop_us"] * 1e-6,
                                                "t_step": c["t_step_us"] * 1e-6,
                                                "t_settled": c["t_settled_us"] * 1e-6})
    return tmp_path


def test_recovery_figures(tmp_path):
    c = CASES["recovery"]
    fig = recovery.measure(recovery_run(tmp_path))
    # FAULT crosses 1.65 V at 301.5 us, where VOUT is 3.2 V: the error from there on is the peak
    assert fig["vout_error_pct"] == pytest.approx(c["vout_error_pct"], rel=1e-4)
    assert fig["fault_edges"] == c["fault_edges"]
    assert fig["t_release_us"] == pytest.approx(c["t_release_us"], abs=0.01)


def test_recovery_not_in_dropout_before_the_step_is_an_error(tmp_path):
    run = recovery_run(tmp_path, fault=[[0, 3.3], [2300, 3.3]])
    with pytest.raises(MeasureError, match="not held low"):
        recovery.measure(run)


def test_recovery_fault_released_after_the_power_up_is_an_error(tmp_path):
    # FAULT high during the power-up is the pull-up's; a release at 200 us, in dropout, is not
    run = recovery_run(tmp_path, fault=CASES["recovery"]["fault_blip_after_settled"])
    with pytest.raises(MeasureError, match="not held low"):
        recovery.measure(run)


def test_recovery_garbled_raw_fails(tmp_path):
    run = recovery_run(tmp_path)
    (run / "recovery.raw").write_bytes(b"Title: x\nNo. Variables: 4\nBinary:\n\x00\x01")
    with pytest.raises(MeasureError):
        recovery.measure(run)


def ac_loop(tmp_path, name, nodes, op):
    """limitloop's run: one AC run with the source on the loaded side, T = -v(nodes[0])/v(nodes[1])."""
    f = np.logspace(-2, 8, 401)
    s = 2j * np.pi * f
    t = 1000 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 300e3)))
    write_raw(tmp_path / f"{name}_ac.raw", {"frequency": f, nodes[0]: -t, nodes[1]: np.ones_like(t)},
              plotname="AC Analysis")
    write_meta(tmp_path / f"{name}_op.txt", op)
    return tmp_path


def hold_run(tmp_path, op):
    """sensehold's run: the double injection's two AC runs at DR for the same two-pole loop."""
    f = np.logspace(-2, 8, 401)
    s = 2j * np.pi * f
    t = 1000 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 300e3)))
    write_injection(tmp_path, "sensehold", "drd", "dra", "vinj", t, f)
    write_meta(tmp_path / "sensehold_opv.txt", op)
    write_meta(tmp_path / "sensehold_opi.txt", HOLD_OP)
    return tmp_path


LIMIT_OP = {"op_vin": 5.0, "op_vout": 1.8, "op_eao": 2.6, "op_clamp_l": 3.3}
HOLD_OP = {"op_vin": 5.0, "op_vout": 3.3, "op_eao": 2.7, "op_clamp_l": 5.0, "op_dr": 3.301,
           "op_y": 2.3, "op_isns": 50.5e-6, "op_iload": 0.05}


def test_limitloop_margin(tmp_path):
    fig = limitloop.measure(ac_loop(tmp_path, "limitloop", ["v(kd)", "v(ka)"], LIMIT_OP))
    assert 70 < fig["pm_deg"] < 75 and fig["vout_v"] == pytest.approx(1.8)


@pytest.mark.parametrize("change", [{"op_vout": 3.3}, {"op_clamp_l": 4.9}, {"op_eao": 0.1}])
def test_limitloop_refuses_an_operating_point_out_of_limit(tmp_path, change):
    run = ac_loop(tmp_path, "limitloop", ["v(kd)", "v(ka)"], {**LIMIT_OP, **change})
    with pytest.raises(MeasureError, match="operating point"):
        limitloop.measure(run)


def test_sensehold_margin_and_ratio(tmp_path):
    fig = sensehold.measure(hold_run(tmp_path, HOLD_OP))
    assert 70 < fig["pm_deg"] < 75
    assert fig["hold_error_mv"] == pytest.approx(1.0, abs=1e-6)
    assert fig["isns_error_pct"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("change", [{"op_dr": 3.4}, {"op_y": 4.9}, {"op_vout": 3.0}])
def test_sensehold_refuses_an_operating_point_not_held(tmp_path, change):
    run = hold_run(tmp_path, {**HOLD_OP, **change})
    with pytest.raises(MeasureError, match="operating point"):
        sensehold.measure(run)


def test_sensehold_refuses_the_second_run_not_held(tmp_path):
    run = hold_run(tmp_path, HOLD_OP)
    write_meta(run / "sensehold_opi.txt", {**HOLD_OP, "op_dr": 3.4})
    with pytest.raises(MeasureError, match="sensehold_opi.txt: operating point"):
        sensehold.measure(run)


def ilimit_run(tmp_path, ihold, iin):
    t = np.linspace(0, 400e-6, 401)
    write_raw(tmp_path / "ilimit.raw", {"time": t, "i(vhold)": ihold(t), "i(vin)": -iin(t),
                                        "v(vout)": np.full_like(t, 3.0)})
    write_meta(tmp_path / "ilimit_meta.txt", {"tstop_s": 400e-6, "t_from": 300e-6})
    return tmp_path


def test_ilimit_reads_both_currents(tmp_path):
    run = ilimit_run(tmp_path, lambda t: np.full_like(t, 0.1), lambda t: np.full_like(t, 0.10005))
    fig = ilimit.measure(run)
    assert fig["ilim_ma"] == pytest.approx(100.0) and fig["iin_ma"] == pytest.approx(100.05)


def test_ilimit_without_headroom_is_small_not_an_error(tmp_path):
    # VIN 3.0 V against VOUT held at 3.0 V: the divider's few uA flow back, the input is positive
    run = ilimit_run(tmp_path, lambda t: np.full_like(t, -4e-6), lambda t: np.full_like(t, 50e-6))
    fig = ilimit.measure(run)
    assert fig["iin_ma"] == pytest.approx(0.05) and fig["ilim_ma"] == pytest.approx(-0.004)


def test_ilimit_still_moving_is_an_error(tmp_path):
    run = ilimit_run(tmp_path, lambda t: 0.1 + 0.02 * np.sin(t * 1e5), lambda t: np.full_like(t, 0.1))
    with pytest.raises(MeasureError, match="still moving"):
        ilimit.measure(run)
