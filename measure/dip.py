"""dip bench: after a power-up, VIN dips from 5.0 V and comes back. From t_settled (before the
dip, where the run must be regulated): FAULT's low intervals, and VOUT's error from 3.3 V after
FAULT's last release (or, where FAULT never fell, from the dip's start: FAULT high says that the
rail is good). DO's intervals and the longest time that DO stayed clear between two of them are
printed for the release delay's sizing."""
from pathlib import Path

import numpy as np

from measure.common import (MeasureError, check_regulated, crossings, load_tran, low_intervals,
                            main, read_meta)

VNOM = 3.3
FAULT_LEVEL = 1.65


def do_gaps(t, do, vin) -> tuple[int, float]:
    """DO's set intervals (DO is VIN when set) and the longest clear stretch between two of them."""
    rel = do - vin / 2
    sets = crossings(t, rel, 0.0, "rise")
    clears = crossings(t, rel, 0.0, "fall")
    n_set = len(sets) + (1 if rel[0] > 0 else 0)
    gaps = [min(s for s in sets if s > c) - c for c in clears if any(s > c for s in sets)]
    return n_set, max(gaps, default=0.0)


def measure(run: Path) -> dict[str, float]:
    raw = run / "dip.raw"
    meta = read_meta(run / "dip_meta.txt", "intervals")
    data = load_tran(raw, ["v(vin)", "v(vout)", "v(fault)", "v(xdut.do)"], meta["tstop_s"],
                     "intervals")
    keep = data["time"] >= meta["t_settled"]
    t, vout, fault = data["time"][keep], data["v(vout)"][keep], data["v(fault)"][keep]
    vin, do = data["v(vin)"][keep], data["v(xdut.do)"][keep]
    t_dip = meta["t_dip"]
    check_regulated(t, vout, fault, t_dip, raw, "intervals", "the dip")
    n = low_intervals(t, fault, FAULT_LEVEL)
    if fault[-1] < FAULT_LEVEL:
        raise MeasureError(f"{raw}: FAULT is still low at the run's end, {t[-1] * 1e6:.1f} us "
                           "(figure vout_error_pct)")
    if n:
        t_from = crossings(t, fault, FAULT_LEVEL, "rise")[-1]
    else:
        t_from = t_dip
    after = t >= t_from
    err = float(np.max(np.abs(vout[after] - VNOM)) / VNOM * 100.0)
    n_do, gap = do_gaps(t, do, vin)
    return {"intervals": float(n), "vout_error_pct": err,
            "t_release_us": (t_from - meta["t_end"]) * 1e6 if n else 0.0,
            "do_intervals": float(n_do), "do_gap_max_us": gap * 1e6,
            "vout_min_v": float(np.min(vout[t >= t_dip]))}


if __name__ == "__main__":
    main(measure)
