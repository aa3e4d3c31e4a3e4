"""The netlists hold the sizes that sizing/ derives from the sizing equations."""
import re

import pytest

from netlist import instances
from sizing import equations as eq


@pytest.fixture(scope="module")
def detector_sizes():
    return eq.detector()


def test_pass_device():
    p = eq.pass_device()
    cell = instances("pass_stage")
    mp, mr = cell["XMP"], cell["XMR"]
    # the pass device is written as one finger of the replica's finger width, m = fingers
    mpp, mrp = mp["params"], mr["params"]
    assert mpp["w"] * mpp["m"] == p["w"] and mpp["m"] == p["nf"] and mpp["mult"] == mpp["m"]
    assert mpp["w"] == p["finger_w"] and mpp["l"] == p["l"]
    # the replica: fingers of the same width, 1:1000 of the pass device
    assert mrp["w"] == p["finger_w"] and mrp["l"] == p["l"] and mrp.get("nf", 1) == 1
    assert mrp["m"] == p["replica_fingers"] and mrp["mult"] == mrp["m"]
    assert mrp["w"] * mrp["m"] == p["replica_w"]
    # replica and pass share gate and source
    assert mp["nets"][1:3] == mr["nets"][1:3]


def test_detector_mirror_and_string(detector_sizes):
    d = detector_sizes
    cell = instances("dropout_detector")
    mn1, mn2 = cell["XMN1"]["params"], cell["XMN2"]["params"]
    # each written as the drawn unit (w=2 l=2) with mult = m = its count of units
    for p, units in ((mn1, d["mn1_units"]), (mn2, d["mn2_units"])):
        assert p["w"] == 2 and p["l"] == 2 and p["mult"] == units and p["m"] == units
        assert p.get("nf", 1) == 1
    r0 = [n for n in cell if re.fullmatch(r"XR0_\d+", n)]
    r1 = [n for n in cell if re.fullmatch(r"XR1_\d+", n)]
    assert len(r0) == d["r0_units"]
    assert len(r1) == d["r1_units"]
    for name in r0 + r1:
        assert cell[name]["model"] == "sky130_fd_pr__res_high_po_1p41"
        assert cell[name]["params"]["l"] == eq.UNIT_L


def test_divider_taps():
    v = eq.divider()
    cell = instances("divider")
    # FB sits at vernier node fb_tap: the unit below ends on it, the unit above starts on it
    below = cell[f"XRV{v['fb_tap']}"]["nets"]
    above = cell[f"XRV{v['fb_tap'] + 1}"]["nets"]
    assert below[1] == "FB" and above[0] == "FB"
    assert cell["XR24"]["nets"][1] == "UVS" and cell["XR25"]["nets"][0] == "UVS"
    assert len([n for n in cell if re.fullmatch(r"XR\d+", n)]) == 62
    assert len([n for n in cell if re.fullmatch(r"XRV\d+", n)]) == 30
    assert 92 < v["uv_trip_pct"] < 96.5


def test_current_limit_reference():
    c = eq.current_limit()
    diode = instances("pass_stage")["XNCD"]["params"]
    assert diode["nf"] == c["diode_units"] and diode["w"] == 2 * c["diode_units"] and diode["l"] == 2
    cell = instances("current_limit")
    series = [n for n in cell if re.fullmatch(r"XNCM\d+", n)]
    assert len(series) == c["series_units"]
    for name in series:
        assert {k: cell[name]["params"][k] for k in ("w", "l")} == {"w": 2, "l": 2}
    assert {k: cell["XPREF"]["params"][k] for k in ("w", "l")} == {"w": 4, "l": 2}
