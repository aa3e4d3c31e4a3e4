"""sensehold bench: phase margin of the sense replica's hold loop, T = -v(DRD)/v(DRA), with the
operating point's hold error (DR - VOUT) and sensed-current ratio.

The AC run counts only if its operating point is the regulated one (VOUT within 1% of 3.3 V, EAO
off its rails, clamp off) and the hold loop holds DR within HOLD_MAX_V of VOUT with Y off its rails.
"""
from pathlib import Path

import numpy as np

from measure import loop
from measure.common import MeasureError, load_raw, main, read_meta

HOLD_MAX_V = 0.01


def check_op(op: dict, path: Path) -> None:
    loop.check_op(op, path)
    try:
        vin, vout, dr, y = (op[k] for k in ("op_vin", "op_vout", "op_dr", "op_y"))
    except KeyError as exc:
        raise MeasureError(f"{path}: operating point lacks {exc} (figure pm_deg)") from exc
    if abs(dr - vout) > HOLD_MAX_V:
        raise MeasureError(f"{path}: operating point DR {dr:.4g} V is not held at VOUT {vout:.4g} V "
                           "(figure pm_deg)")
    if not (loop.RAIL_MARGIN < y < vin - loop.RAIL_MARGIN):
        raise MeasureError(f"{path}: operating point Y {y:.4g} V is on a rail (figure pm_deg)")


def measure(run: Path) -> dict[str, float]:
    op_path, ac_path = run / "sensehold_op.txt", run / "sensehold_ac.raw"
    op = read_meta(op_path, "pm_deg")
    check_op(op, op_path)
    if not op.get("op_iload", 0) > 0:
        raise MeasureError(f"{op_path}: no load current recorded (figure isns_error_pct)")
    ac = load_raw(ac_path, ["frequency", "v(drd)", "v(dra)"], "pm_deg")
    freq = np.real(ac["frequency"])
    return {**loop.margins(freq, -ac["v(drd)"] / ac["v(dra)"], ac_path),
            "hold_error_mv": 1e3 * (op["op_dr"] - op["op_vout"]),
            "isns_error_pct": 100.0 * (1000.0 * op["op_isns"] / op["op_iload"] - 1.0)}


if __name__ == "__main__":
    main(measure)
