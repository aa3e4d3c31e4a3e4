"""limitloop bench: phase margin of the current-limit loop, T = -v(KD)/v(KA).

The AC run counts only if its operating point is in current limit: VOUT below the regulation band,
EAO off its rails, and the clamp's sense node L pulled well under VIN (MCL conducting) but off GND.
"""
from pathlib import Path

import numpy as np

from measure.common import MeasureError, load_raw, main, read_meta
from measure.loop import RAIL_MARGIN, margins

VNOM = 3.3
CLAMP_ON_V = 0.5  # VIN - L above this: MCL has gate drive


def check_op(op: dict, path: Path) -> None:
    try:
        vin, vout, eao, clamp_l = (op[k] for k in ("op_vin", "op_vout", "op_eao", "op_clamp_l"))
    except KeyError as exc:
        raise MeasureError(f"{path}: operating point lacks {exc} (figure pm_deg)") from exc
    if not vout < 0.97 * VNOM:
        raise MeasureError(f"{path}: operating point VOUT {vout:.4g} V is regulated, not in current "
                           "limit (figure pm_deg)")
    if not (RAIL_MARGIN < eao < vin - RAIL_MARGIN):
        raise MeasureError(f"{path}: operating point EAO {eao:.4g} V is on a rail (figure pm_deg)")
    if not (RAIL_MARGIN < clamp_l < vin - CLAMP_ON_V):
        raise MeasureError(f"{path}: operating point has the clamp's L at {clamp_l:.4g} V against "
                           f"VIN {vin:.4g} V: the clamp is off or saturated (figure pm_deg)")


def measure(run: Path) -> dict[str, float]:
    op_path, ac_path = run / "limitloop_op.txt", run / "limitloop_ac.raw"
    op = read_meta(op_path, "pm_deg")
    check_op(op, op_path)
    ac = load_raw(ac_path, ["frequency", "v(kd)", "v(ka)"], "pm_deg")
    freq = np.real(ac["frequency"])
    return {**margins(freq, -ac["v(kd)"] / ac["v(ka)"], ac_path), "vout_v": op["op_vout"]}


if __name__ == "__main__":
    main(measure)
