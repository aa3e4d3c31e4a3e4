"""recovery bench: leaving dropout (a power-up to VIN 3.0 V, then 5.5 V in 1 us). VOUT's error from
FAULT's release to the end of the run, and FAULT's falling edges after that release."""
from pathlib import Path

import numpy as np

from measure.common import MeasureError, crossings, load_tran, main, read_meta

VNOM = 3.3
FAULT_LEVEL = 1.65


def measure(run: Path) -> dict[str, float]:
    raw = run / "recovery.raw"
    meta = read_meta(run / "recovery_meta.txt", "vout_error_pct")
    data = load_tran(raw, ["v(vin)", "v(vout)", "v(fault)"], meta["tstop_s"], "vout_error_pct")
    t, vout, fault = data["time"], data["v(vout)"], data["v(fault)"]
    # the run counts only if the regulator sat in dropout, flagged, from t_settled (after the
    # deck's power-up, during which FAULT's pull-up holds it high until VIN reaches about 1 V) up to
    # the step
    if "t_settled" not in meta or not (0 <= meta["t_settled"] < meta["t_step"]):
        raise MeasureError(f"{run / 'recovery_meta.txt'}: no t_settled before the VIN step "
                           "(figure vout_error_pct)")
    before = (t >= meta["t_settled"]) & (t < meta["t_step"])
    if not np.any(before) or np.any(fault[before] >= FAULT_LEVEL):
        raise MeasureError(f"{raw}: FAULT is not held low in dropout before the VIN step "
                           "(figure vout_error_pct)")
    rises = [tc for tc in crossings(t, fault, FAULT_LEVEL, "rise") if tc >= meta["t_step"]]
    if not rises:
        raise MeasureError(f"{raw}: FAULT is never released after the VIN step "
                           "(figure vout_error_pct)")
    t_rel = rises[0]
    after = t >= t_rel
    err = float(np.max(np.abs(vout[after] - VNOM)) / VNOM * 100.0)
    edges = sum(1 for tc in crossings(t, fault, FAULT_LEVEL, "fall") if tc > t_rel)
    return {"vout_error_pct": err, "fault_edges": float(edges),
            "t_release_us": (t_rel - meta["t_step"]) * 1e6,
            "vout_peak_v": float(np.max(vout[t >= meta["t_step"]]))}


if __name__ == "__main__":
    main(measure)
