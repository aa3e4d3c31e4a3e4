"""The model's parameters from the blocks' own simulations, one corner at a time.

Each block deck writes its operating points with `wrdata` (read by measure.common.read_meta); the
functions here turn those numbers into the parameters of model/ldo.va. Every missing file, unparsed
value or figure out of its physical range is a MeasureError, never a default.

    unit resistor   Ru(T) = (rsh0 + drsh*rc)*(l + dl)/(w + dw)*tf(T) + rhead0*(1 + dhead*rc)/(w + dw + dwh)
                    tf(T) = 1 + rtc1*(T - 30) + rtc2*(T - 30)^2, solved for the corner rc
    string          I = mirror*ISNS + ifix, from I at ISNS = 0 and at the 50 mA sense current
    MP3             R0 || ron = (VIN - V(N1))/I while DO = 0
    sense           ISNS = ksense*ILOAD + isns0, through the points at 10 and 50 mA
    pass            Rpass = (VIN - VOUT)/ILOAD, the amplifier driving as at the dropout point;
                    pf = Rpass/(rpass*(1 + ptc1*dT + ptc2*dT^2))
    comparator      vos = VL - I*(R1 + R0 || ron) at the detector's static falling trip;
                    its own hysteresis = (VH - VL) - I*(R0 - R0 || ron)
"""
from __future__ import annotations

import math
from pathlib import Path

from measure.common import MeasureError, read_meta

# The kit's res_high_po (models_resistors.spice and parameters_res_*.spice), and the detector's
# unit resistor (cells/dropout_detector.spice): the same numbers as the defaults of model/ldo.va.
KIT = {"rsh0": 325.0, "drsh": 45.0, "rtc1": 0.514e-3, "rtc2": 0.122e-5, "rtnom": 30.0,
       "dl": 0.247, "dw": -0.001, "rhead0": 345.8312, "dhead": 0.125, "dwh": 0.1558}
UNIT = {"cell": "sky130_fd_pr__res_high_po_1p41", "w": 1.41, "l": 5.52, "n0": 2, "n1": 10}

# The model's latch needs a hysteresis above zero; the detector's own (its positive-feedback load at
# unity ratio, after MP3's share is taken off) is near zero, so the model takes at least this.
VHYS_MIN = 0.2e-3

# The pass resistance at tt, 27 C, and its temperature coefficients: the defaults of model/ldo.va
# (rpass, ptc1, ptc2). rpass is the model bench's own at tt on the drawn pass stage; ptc1 and ptc2
# are from `python3 -m model.bench --pass-tc` at tt on the pass stage's earlier schematic of 6 um
# fingers. The bench divides each corner's rpass by these, so rpass here sets pf = 1 at tt and
# leaves the model's resistance at every corner as the bench extracts it.
PASS_TT = {"rpass": 2.2584, "ptc1": 1.615e-3, "ptc2": -2.137e-6}


def figures(path: Path, names: list[str], figure: str) -> dict[str, float]:
    """The named scalars of one wrdata file; a missing name or a non-finite value is an error."""
    values = read_meta(Path(path), figure)
    out = {}
    for name in names:
        if name not in values:
            raise MeasureError(f"{path}: no value {name} (figure {figure})")
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} = {values[name]} is not finite (figure {figure})")
        out[name] = values[name]
    return out


def _positive(value: float, name: str, figure: str, lo: float = 0.0, hi: float = math.inf) -> float:
    if not (lo < value < hi):
        raise MeasureError(f"{name} = {value:.6g} is outside ({lo:g}, {hi:g}) (figure {figure})")
    return value


def unit_terms(temp_c: float, kit: dict = KIT, unit: dict = UNIT) -> tuple[float, float]:
    """(a, b) with Ru = a + b*rc at temp_c: the unit's resistance is linear in the corner rc."""
    weff = unit["w"] + kit["dw"]
    sq = (unit["l"] + kit["dl"]) / weff
    dt = temp_c - kit["rtnom"]
    tf = 1.0 + kit["rtc1"] * dt + kit["rtc2"] * dt * dt
    head = kit["rhead0"] / (weff + kit["dwh"])
    return kit["rsh0"] * sq * tf + head, kit["drsh"] * sq * tf + kit["dhead"] * head


def unit_resistance(temp_c: float, res_corner: float) -> float:
    a, b = unit_terms(temp_c)
    return a + b * res_corner


def res_corner(ru_ohm: float, temp_c: float) -> float:
    """The corner parameter that gives the simulated unit resistance at temp_c."""
    _positive(ru_ohm, "ru_ohm", "res_corner", 500.0, 5000.0)
    a, b = unit_terms(temp_c)
    rc = (ru_ohm - a) / b
    return _positive(rc + 3.0, "res_corner + 3", "res_corner", 0.0, 6.0) - 3.0


def string(p0: dict, p1: dict, isns1: float, ru_ohm: float) -> dict[str, float]:
    """Fixed share, mirror ratio and MP3's on-resistance from the detector's operating points at
    ISNS = 0 (p0) and ISNS = isns1 (p1); each has dn1 = VIN - V(N1), d1 = V(N1) - V(INP), vdo."""
    r1 = UNIT["n1"] * ru_ohm
    r0 = UNIT["n0"] * ru_ohm
    cur = []
    for p in (p0, p1):
        if p["vdo"] > 0.5:
            raise MeasureError(f"DO = {p['vdo']:.3g} V at the string's operating point: the "
                               "comparator is not in regulation (figure ifix)")
        cur.append(p["d1"] / r1)
    ifix = _positive(cur[0], "ifix", "ifix", 0.1e-6, 20e-6)
    mirror = _positive((cur[1] - cur[0]) / isns1, "mirror", "mirror", 0.02, 2.0)
    r0par = p1["dn1"] / cur[1]
    _positive(r0par, "r0 || ron", "ron_mp3", 0.0, r0)
    ron = _positive(1.0 / (1.0 / r0par - 1.0 / r0), "ron_mp3", "ron_mp3", 0.0, 1e4)
    return {"ifix": ifix, "mirror": mirror, "ron_mp3": ron}


def sense(isns10: float, iload10: float, isns50: float, iload50: float) -> dict[str, float]:
    """ISNS = ksense*ILOAD + isns0 through the two points."""
    if not iload50 > iload10 > 0:
        raise MeasureError(f"sense points at {iload10} and {iload50} A are not two loads (figure ksense)")
    k = (isns50 - isns10) / (iload50 - iload10)
    _positive(k, "ksense", "ksense", 2e-4, 5e-3)
    return {"ksense": k, "isns0": isns50 - k * iload50,
            "ksense_10ma": isns10 / iload10, "ksense_50ma": isns50 / iload50}


def pass_factor(rpass_ohm: float, temp_c: float, tt: dict = PASS_TT) -> float:
    """Process factor: the corner's pass resistance over the typical one at the same temperature."""
    _positive(rpass_ohm, "rpass", "pf", 0.1, 50.0)
    dt = temp_c - 27.0
    return rpass_ohm / (tt["rpass"] * (1.0 + tt["ptc1"] * dt + tt["ptc2"] * dt * dt))


def pass_tc(points: list[tuple[float, float]]) -> dict[str, float]:
    """rpass at 27 C and ptc1, ptc2 through three (temp_c, Rpass) points."""
    if len(points) != 3 or 27.0 not in [t for t, _ in points]:
        raise MeasureError("the pass coefficients need three temperatures, 27 C among them (figure ptc1)")
    r27 = dict(points)[27.0]
    (ta, ra), (tb, rb) = [(t - 27.0, r / r27 - 1.0) for t, r in points if t != 27.0]
    det = ta * tb * tb - tb * ta * ta
    if det == 0:
        raise MeasureError("two pass points at one temperature (figure ptc1)")
    return {"rpass": r27, "ptc1": (ra * tb * tb - rb * ta * ta) / det,
            "ptc2": (ta * rb - tb * ra) / det}


def comparator(vl: float, vh: float, istr: float, ru_ohm: float, ron: float) -> dict[str, float]:
    """Offset at the falling trip, and the comparator's own hysteresis, from the detector's static
    VL and VH at the string current istr."""
    r0 = UNIT["n0"] * ru_ohm
    r1 = UNIT["n1"] * ru_ohm
    r0par = r0 * ron / (r0 + ron)
    vos = vl - istr * (r1 + r0par)
    own = (vh - vl) - istr * (r0 - r0par)
    _positive(vos + 0.05, "vos_do + 50 mV", "vos_do", 0.0, 0.1)
    return {"vos_do": vos, "own_hyst": own}


def model_card(name: str, params: dict[str, float]) -> str:
    """The .model line of the compiled module with these parameters."""
    body = " ".join(f"{k}={v:.9g}" for k, v in params.items())
    return f".model {name} ldo {body}"


def error_pct(vl_model: float, vl_transistors: float) -> float:
    if not vl_transistors > 0:
        raise MeasureError(f"transistor VL {vl_transistors} is not positive (figure vl_error_pct)")
    return 100.0 * abs(vl_model - vl_transistors) / vl_transistors
