"""sensehold bench: phase margin of the sense replica's hold loop, its loop gain T at DR by double
injection, with the operating point's hold error (DR - VOUT) and sensed-current ratio.

The two AC runs count only if each one's own operating point (sensehold_opv.txt, sensehold_opi.txt)
is the regulated one (VOUT within 1% of 3.3 V, EAO off its rails, clamp off) and the hold loop holds
DR within HOLD_MAX_V of VOUT with Y off its rails; the hold error and the sensed current are read
from the first.
"""
from pathlib import Path

from measure import loop
from measure.common import MeasureError, main, read_meta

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
    ops = [(path, read_meta(path, "pm_deg"))
           for path in (run / "sensehold_opv.txt", run / "sensehold_opi.txt")]
    for path, op in ops:
        check_op(op, path)
    op_path, op = ops[0]
    if not op.get("op_iload", 0) > 0:
        raise MeasureError(f"{op_path}: no load current recorded (figure isns_error_pct)")
    freq, t = loop.injected_loop_gain(run, "sensehold", "drd", "dra", "vinj")
    return {**loop.margins(freq, t, run / "sensehold_aci.raw"),
            "hold_error_mv": 1e3 * (op["op_dr"] - op["op_vout"]),
            "isns_error_pct": 100.0 * (1000.0 * op["op_isns"] / op["op_iload"] - 1.0)}


if __name__ == "__main__":
    main(measure)
