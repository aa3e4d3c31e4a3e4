"""regulation bench: worst |VOUT - 3.3 V| in %, FAULT's low intervals, and VOUT at 0, 25 and 50 mA,
all from t_settled, after the deck's power-up."""
from pathlib import Path

import numpy as np

from measure.common import MeasureError, load_tran, low_intervals, main, read_meta, window_mean

VNOM = 3.3
FAULT_LEVEL = 1.65  # half the 3.3 V pull-up


def measure(run: Path) -> dict[str, float]:
    raw = run / "regulation.raw"
    meta = read_meta(run / "regulation_meta.txt", "vout_error_pct")
    data = load_tran(raw, ["v(vout)", "v(fault)"], meta["tstop_s"], "vout_error_pct")
    # The deck powers the regulator up first: every figure counts from t_settled on
    if "t_settled" not in meta:
        raise MeasureError(f"{run / 'regulation_meta.txt'}: no t_settled (figure vout_error_pct)")
    keep = data["time"] >= meta["t_settled"]
    t, vout, fault = data["time"][keep], data["v(vout)"][keep], data["v(fault)"][keep]
    # A run that is not regulated at t_settled is broken, not a figure
    if len(t) < 2 or abs(vout[0] - VNOM) > 0.1 * VNOM:
        start = f"{vout[0]:.4g} V" if len(t) else "nothing"
        raise MeasureError(f"{raw}: VOUT at t_settled is {start}, not regulated "
                           "(figure vout_error_pct)")
    err = float(np.max(np.abs(vout - VNOM)) / VNOM * 100.0)
    plateau = {}
    for load in ("0", "25", "50"):
        plateau[f"vout_{load}ma_v"] = window_mean(t, vout, meta[f"w{load}_from"],
                                                  meta[f"w{load}_to"], raw, f"vout_{load}ma_v")
    return {"vout_error_pct": err,
            "fault_edges": float(low_intervals(t, fault, FAULT_LEVEL)),
            **plateau,
            "vout_min_v": float(np.min(vout)),
            "vout_max_v": float(np.max(vout))}


if __name__ == "__main__":
    main(measure)
