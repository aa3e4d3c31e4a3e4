"""The sizing equations of the regulator's main devices, with the kit points they need.

Each function returns the size and the numbers it came from; __main__ prints them and
tests/test_sizing.py checks that the netlists in cells/ hold them.
"""
from __future__ import annotations

import math

from sizing import kit

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]

# --- pass device -------------------------------------------------------------------------------
ILOAD_MAX = 0.050        # A, the specification's load
DROPOUT_AIM = 0.200      # V at 50 mA, ss_hot: the stretch row, aimed at
RON_MAX = DROPOUT_AIM / ILOAD_MAX   # 4 ohm
GATE_LOW = 1.8           # V, GATE's lowest level in the headroom budget (EAO low + follower VSG)
VIN_AT_DROPOUT = 3.4     # V, VIN where a 50 mA load reaches 200 mV of dropout (3.2 V + 0.2 V)
FINGER_W = 3.0           # um: each replica is two fingers, one in each middle row of the array
                         # (point-symmetric about its centre), and every pass finger is the same
REPLICA_FINGERS = 2
PASS_L = 0.5             # um, the shortest 5 V PMOS: lowest Ron
SENSE_RATIO = 1000       # ISNS = ILOAD / 1000

# --- dropout detector ----------------------------------------------------------------------------
M = 0.2                  # string current per sensed current (MN2 : MN1 = 1 : 5 units)
IFIX_LOAD = 0.010        # A: the fixed share equals the sensed share at 10 mA of load
HYST_R0M = 620.0         # ohm, R0*m: the hysteresis window's centre over the resistor corners
RATIO_MIN = 1.45         # VL/dropout at 50 mA at the worst corner, by this estimate: centres the
                         # ratio between 1.1 (50 mA, worst crossing, 3-sigma mismatch) and 5.0 (10 mA)
MN2_UNITS = 2            # MN2 units; MN1 has MN2_UNITS/M of them (area against mismatch)
UNIT_L = 5.52            # um, the unit resistor res_high_po_1p41 (about 1.55 kohm at tt)

# Dropout at 50 mA of the regulator itself, per corner: signoff sim signoff/mobilerailguard.toml
# dropout --corner C (schematic), 2026-12-24, with the 0.69 um divider. The detector does not
# move it.
DROPOUT_50MA = {"tt": 0.10801, "ss_hot": 0.13449, "ss_cold": 0.11030, "ff_hot": 0.11044,
                "ff_cold": 0.08536}

# --- divider --------------------------------------------------------------------------------------
VREF = 1.2
VNOM = 3.3
UV_TRIP = 3.110          # V, the undervoltage trip's centre (94.25% of 3.3 V)
MAIN_UNITS_BELOW_UVS = 24
WINDOW = 2 * 30 / 32     # two main units shunted by the 30-unit vernier
STRING = 60 + WINDOW     # 61.875 units
VERNIER_BASE = 21        # the vernier starts at main node 21
VERNIER_STEP = 1 / 16    # units per vernier node
# VOUT at 25 mA, tt, VIN 5.5 V, with FB at vernier node 24 (the ldo's operating point, schematic,
# with the error amplifier's low-VDSAT mirror, whose VSG is under the pass and follower VSG sum):
# the OTA's standing error there
VOUT_25MA_AT_TAP24 = 3.2813

# --- current limit --------------------------------------------------------------------------------
ILIM_AIM = 0.115         # A, between 70 and 130 mA, high enough that VOUT climbs back fast
                         # when the regulator leaves dropout at 50 mA
IREF = 5e-6              # A, one PMOS unit from PB
SERIES_UNITS = 4         # NMOS units in series in the copy stack
# A stack of series units carries more than its W/L ratio, since its lower devices run in triode:
# 4 series units against a 4-unit diode gave 93 mA for an ideal 80 (ilimit bench, tt, VOUT 3.0 V)
STACK_GAIN = 93 / 80


def ron_finger(corner: str, vsg: float) -> float:
    """On-resistance of one pass finger at VDS = -0.1 V."""
    ckt = (f"Vs s 0 {VIN_AT_DROPOUT}\nVg g 0 {VIN_AT_DROPOUT - vsg}\nVd d 0 {VIN_AT_DROPOUT - 0.1}\n"
           f"XM d g s s sky130_fd_pr__pfet_g5v0d10v5 w={FINGER_W} l={PASS_L}")
    return 0.1 / abs(kit.op(corner, ckt, {"id": "i(vd)"})["id"])


def unit_resistor(corner: str) -> float:
    ckt = f"Vr r 0 1\nXR r 0 0 sky130_fd_pr__res_high_po_1p41 l={UNIT_L}"
    return 1.0 / abs(kit.op(corner, ckt, {"ir": "i(vr)"})["ir"])


def pass_device() -> dict:
    rf = ron_finger("ss_hot", VIN_AT_DROPOUT - GATE_LOW)
    need = rf / RON_MAX
    step = 100 * REPLICA_FINGERS         # keeps the fingers a multiple of the sense ratio's
    fingers = math.ceil(need / step) * step
    return {"ron_finger_ohm": rf, "fingers_needed": need, "nf": fingers,
            "w": fingers * FINGER_W, "l": PASS_L, "finger_w": FINGER_W,
            "replica_w": FINGER_W * fingers / SENSE_RATIO,
            "replica_fingers": fingers // SENSE_RATIO}


def detector(ru: dict[str, float] | None = None) -> dict:
    ru = ru or {c: unit_resistor(c) for c in CORNERS}
    ifix = M * IFIX_LOAD / SENSE_RATIO
    r0 = HYST_R0M / M
    n0 = round(r0 / ru["tt"])
    i50 = M * ILOAD_MAX / SENSE_RATIO + ifix
    # VL/dropout = n1 * Ru * I50 / dropout >= RATIO_MIN at every corner
    worst = max(CORNERS, key=lambda c: DROPOUT_50MA[c] / ru[c])
    n1 = math.ceil(RATIO_MIN * DROPOUT_50MA[worst] / (ru[worst] * i50))
    ratios = {c: n1 * ru[c] * i50 / DROPOUT_50MA[c] for c in CORNERS}
    return {"m": M, "mn1_units": round(MN2_UNITS / M), "mn2_units": MN2_UNITS, "ifix_a": ifix, "unit_ohm": ru,
            "r0_units": n0, "r1_units": n1, "worst_corner": worst, "ratio_50ma": ratios,
            "hyst_mv_tt": {f"{i * 1e3:g}mA": 1e3 * n0 * ru["tt"] * (M * i / SENSE_RATIO + ifix)
                           for i in (0.001, 0.010, 0.050)}}


def divider() -> dict:
    uvs_units = MAIN_UNITS_BELOW_UVS - 2 + WINDOW
    trip = VREF * STRING / uvs_units
    # centre VOUT on 3.3 V at 25 mA with the OTA's standing error there included
    beta24 = (VERNIER_BASE + 24 * VERNIER_STEP) / STRING
    error_25 = VOUT_25MA_AT_TAP24 * beta24 - VREF
    beta = (VREF + error_25) / VNOM
    tap = round((beta * STRING - VERNIER_BASE) / VERNIER_STEP)
    return {"uv_trip_v": trip, "uv_trip_pct": 100 * trip / VNOM, "ota_error_25ma_mv": 1e3 * error_25,
            "fb_tap": tap, "fb_ratio": (VERNIER_BASE + tap * VERNIER_STEP) / STRING}


def current_limit() -> dict:
    copy = SENSE_RATIO * IREF / ILIM_AIM       # copy of the clamp replica's current compared with IREF
    # implemented as s series units against the diode's d parallel units: STACK_GAIN/(s*d)
    d = round(1 / (copy * SERIES_UNITS * STACK_GAIN))
    return {"copy_ratio_aim": copy, "series_units": SERIES_UNITS, "diode_units": d,
            "ilim_ideal_a": SENSE_RATIO * IREF * SERIES_UNITS * d,
            "ilim_expected_a": SENSE_RATIO * IREF * SERIES_UNITS * d * STACK_GAIN}
