"""refsag bench: after a power-up, VREF sags from 1.2 V to 0.9 V at 0.15 V/ms and comes back; the
run must be regulated from t_settled to the sag.
unflagged_us is the time after the sag's start during which VOUT stands under 90% of 3.3 V while
FAULT is not low (at or above 0.4 V), from the traces and their crossings, interpolated linearly.
released is 1 if at the run's end (VREF at 1.2 V again) FAULT stands over 1.65 V and VOUT within 3%
of 3.3 V, else 0. vref_at_fault_v and vout_at_fault_v are VREF and VOUT where FAULT first falls under
0.4 V after the sag's start, printed only where it falls (a fall that never comes is counted by
unflagged_us); vref_at_release_v is VREF where FAULT last rises over 1.65 V after that fall."""
from pathlib import Path

import numpy as np

from measure.common import (MeasureError, check_regulated, crossings, load_tran, low_intervals,
                            main, read_meta, value_at)

VNOM = 3.3
VOUT_LOW = 0.90 * VNOM  # 2.97 V: under it, firmware must see FAULT low
VOL = 0.4               # FAULT's low level, a logic low for a 3.3 V input
VREL = 1.65             # FAULT released: over half the pull-up's rail
VREF_LOW = 0.9          # the sag's floor, which the run must reach


def unflagged_time(t, vout, fault) -> float:
    """Time with vout under VOUT_LOW and fault at or above VOL, on the linear interpolation of both
    traces: the samples and both traces' crossings cut the run into pieces, each judged at its
    middle."""
    cuts = [*crossings(t, vout, VOUT_LOW, "rise"), *crossings(t, vout, VOUT_LOW, "fall"),
            *crossings(t, fault, VOL, "rise"), *crossings(t, fault, VOL, "fall")]
    g = np.union1d(t, cuts)
    mid = 0.5 * (g[:-1] + g[1:])
    bad = (np.interp(mid, t, vout) < VOUT_LOW) & (np.interp(mid, t, fault) >= VOL)
    return float(np.sum(np.diff(g)[bad]))


def measure(run: Path) -> dict[str, float]:
    raw = run / "refsag.raw"
    meta = read_meta(run / "refsag_meta.txt", "unflagged_us")
    data = load_tran(raw, ["v(vout)", "v(fault)", "v(vref)"], meta["tstop_s"], "unflagged_us")
    keep = data["time"] >= meta["t_settled"]
    t, vout = data["time"][keep], data["v(vout)"][keep]
    fault, vref = data["v(fault)"][keep], data["v(vref)"][keep]
    t0 = meta["t_sag"]
    check_regulated(t, vout, fault, t0, raw, "unflagged_us", "the sag")
    after = t >= t0
    if np.min(vref[after]) > VREF_LOW + 0.01:
        raise MeasureError(f"{raw}: VREF never reaches {VREF_LOW} V after the sag's start "
                           f"(lowest {np.min(vref[after]):.4g} V) (figure unflagged_us)")
    if np.min(vout[after]) >= VOUT_LOW:
        raise MeasureError(f"{raw}: VOUT never falls under {VOUT_LOW:.3g} V with VREF at "
                           f"{VREF_LOW} V: the regulator did not follow the sag (figure unflagged_us)")
    if value_at(t, vref, meta["t_back_end"]) < 1.2 - 0.01:
        raise MeasureError(f"{raw}: VREF not back at 1.2 V at t_back_end (figure released)")
    ta, va, fa, ra = t[after], vout[after], fault[after], vref[after]
    out = {"unflagged_us": unflagged_time(ta, va, fa) * 1e6,
           "fault_low_intervals": float(low_intervals(ta, fa, VOL)),
           "released": 1.0 if (fault[-1] > VREL and abs(vout[-1] - VNOM) <= 0.03 * VNOM) else 0.0,
           "vout_min_v": float(np.min(va))}
    falls = crossings(ta, fa, VOL, "fall")
    if falls:
        tf = falls[0]
        out["vref_at_fault_v"] = value_at(ta, ra, tf)
        out["vout_at_fault_v"] = value_at(ta, va, tf)
        rises = [tr for tr in crossings(ta, fa, VREL, "rise") if tr > tf]
        if rises:
            out["vref_at_release_v"] = value_at(ta, ra, rises[-1])
    return out


if __name__ == "__main__":
    main(measure)
