"""replica bench: the pass stage alone, its sense replica's current against the pass device's.

ratio = 1000 * ISNS / I(pass), at one operating point with VOUT held at 3.3 V by an ideal loop on
GATE and DR held at VOUT by the project's hold amplifier. The point is refused unless VOUT is
within 1 mV of 3.3 V and DR within 20 mV of VOUT (the hold amplifier's offset is a few mV; a loop
that does not hold is volts away), and unless both currents flow out of the block.
"""
from pathlib import Path

from measure.common import MeasureError, load_raw, main

NAMES = ["v(vout)", "v(dr)", "v(gate)", "i(vpass)", "i(esns)"]
VREG = 3.3
VOUT_TOL = 1e-3
DR_TOL = 20e-3


def measure(run: Path) -> dict[str, float]:
    raw = run / "replica.raw"
    data = load_raw(raw, NAMES, "ratio")
    if any(len(v) != 1 for v in data.values()):
        raise MeasureError(f"{raw}: not one operating point (figure ratio)")
    p = {k: float(v[0].real) for k, v in data.items()}
    if abs(p["v(vout)"] - VREG) > VOUT_TOL:
        raise MeasureError(f"{raw}: VOUT at {p['v(vout)']:.4f} V, not held at {VREG} V (figure ratio)")
    if abs(p["v(dr)"] - p["v(vout)"]) > DR_TOL:
        raise MeasureError(f"{raw}: DR {1e3 * (p['v(dr)'] - p['v(vout)']):.2f} mV from VOUT: "
                           "the hold loop does not hold it (figure ratio)")
    ipass, isns = p["i(vpass)"], p["i(esns)"]
    if not (ipass > 0 and isns > 0):
        raise MeasureError(f"{raw}: pass current {ipass:.4g} A and sensed current {isns:.4g} A "
                           "do not both flow out of the block (figure ratio)")
    return {
        "ratio": 1000 * isns / ipass,
        "ipass_ma": 1e3 * ipass,
        "isns_ua": 1e6 * isns,
        "dr_mv": 1e3 * (p["v(dr)"] - p["v(vout)"]),
        "gate_v": p["v(gate)"],
    }


if __name__ == "__main__":
    main(measure)
