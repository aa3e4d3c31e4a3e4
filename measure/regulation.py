"""regulation bench: worst |VOUT - 3.3 V| in %, FAULT's low intervals, and VOUT at 0, 25 and 50 mA."""
from pathlib import Path

import numpy as np

from measure.common import MeasureError, load_tran, low_intervals, main, read_meta, window_mean

VNOM = 3.3
FAULT_LEVEL = 1.65  # half the 3.3 V pull-up


def measure(run: Path) -> dict[str, float]:
    raw = run / "regulation.raw"
    meta = read_meta(run / "regulation_meta.txt", "vout_error_pct")
    data = load_tran(raw, ["v(vout)", "v(fault)"], meta["tstop_s"], "vout_error_pct")
    t, vout, fault = data["time"], data["v(vout)"], data["v(fault)"]
    # A run that did not start regulated is broken, not a figure
    if abs(vout[0] - VNOM) > 0.1 * VNOM:
        raise MeasureError(f"{raw}: VOUT starts at {vout[0]:.4g} V, not regulated "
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
