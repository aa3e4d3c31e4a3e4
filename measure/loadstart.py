"""loadstart bench: a power-up at zero load, then a 0 to 50 mA step. From t_settled (before the
step, where the run must be regulated): VOUT's largest error from 3.3 V from the step to the end,
FAULT's low intervals, and VOUT just before the step."""
from pathlib import Path

import numpy as np

from measure.common import (MeasureError, check_regulated, load_tran, low_intervals, main,
                            read_meta, value_at)

VNOM = 3.3
FAULT_LEVEL = 1.65


def measure(run: Path) -> dict[str, float]:
    raw = run / "loadstart.raw"
    meta = read_meta(run / "loadstart_meta.txt", "vout_error_pct")
    for key in ("tstop_s", "t_step", "t_settled"):
        if key not in meta:
            raise MeasureError(f"{run / 'loadstart_meta.txt'}: no {key} (figure vout_error_pct)")
    t_step, t_settled = meta["t_step"], meta["t_settled"]
    if not (0 < t_settled < t_step < meta["tstop_s"]):
        raise MeasureError(f"{run / 'loadstart_meta.txt'}: times out of order (t_settled "
                           f"{t_settled}, t_step {t_step}, tstop_s {meta['tstop_s']}) "
                           "(figure vout_error_pct)")
    data = load_tran(raw, ["v(vout)", "v(fault)"], meta["tstop_s"], "vout_error_pct")
    keep = data["time"] >= t_settled
    t, vout, fault = data["time"][keep], data["v(vout)"][keep], data["v(fault)"][keep]
    if len(t) < 2 or t[0] > t_settled + 0.1 * (t_step - t_settled):
        raise MeasureError(f"{raw}: no points between t_settled and the step "
                           "(figure vout_error_pct)")
    check_regulated(t, vout, fault, t_step, raw, "vout_error_pct", "the load step")
    after = t >= t_step
    if after.sum() < 2:
        raise MeasureError(f"{raw}: no points after the step (figure vout_error_pct)")
    err = float(np.max(np.abs(vout[after] - VNOM)) / VNOM * 100.0)
    return {"vout_error_pct": err,
            "fault_edges": float(low_intervals(t, fault, FAULT_LEVEL)),
            "vout_pre_v": value_at(t, vout, t_step),
            "vout_min_v": float(np.min(vout[after])),
            "vout_max_v": float(np.max(vout[after]))}


if __name__ == "__main__":
    main(measure)
