"""Post of the flag bench: VL, VH, hysteresis, VL over dropout and FAULT's delay, from
benches/flag.sp's four runs."""
from pathlib import Path

import numpy as np

from measure.common import MeasureError, first_crossing, load_tran, main, read_meta, value_at
from measure.dropout import dropout_point

FAULT_LEVEL = 1.65
VNOM = 3.3
NAMES = ["v(vin)", "v(vout)", "v(fault)"]


def load_run(run: Path, k: int, figure: str):
    meta = read_meta(run / f"flag_meta{k}.txt", figure)
    raw = run / f"flag_run{k}.raw"
    data = load_tran(raw, NAMES, meta["tstop_s"], figure)
    t, vout, fault = data["time"], data["v(vout)"], data["v(fault)"]
    # the run counts only if it is regulated, FAULT high, over the 50 us before VIN starts to move;
    # before that FAULT may still be in its release delay after the operating point
    held = (t >= meta["reg_from"]) & (t <= meta["reg_to"])
    if not held.any():
        raise MeasureError(f"{raw}: no points in the regulated window (figure {figure})")
    if np.any(fault[held] < FAULT_LEVEL):
        raise MeasureError(f"{raw}: FAULT is low before the fall begins (figure {figure})")
    if np.any(np.abs(vout[held] - VNOM) > 0.1 * VNOM):
        raise MeasureError(f"{raw}: VOUT is not regulated before the fall begins (figure {figure})")
    return raw, meta, t, data["v(vin)"] - vout, vout, fault


def thresholds(run: Path, k: int, figure: str) -> tuple[float, float, float]:
    """(rate in V/s, VL, VH) of one run: the first FAULT fall after the fall begins, the first
    rise after the rise begins."""
    raw, meta, t, head, vout, fault = load_run(run, k, figure)
    tl = first_crossing(t, fault, FAULT_LEVEL, "fall", raw, "vl_mv", after=meta["reg_to"],
                        before=meta["t7"])
    th = first_crossing(t, fault, FAULT_LEVEL, "rise", raw, "hyst_mv", after=meta["t7"])
    for tc, name in ((tl, "vl_mv"), (th, "hyst_mv")):
        check_rate(t, head + vout, tc, meta["rate_vps"], raw, name)
    return meta["rate_vps"], value_at(t, head, tl), value_at(t, head, th)


def check_rate(t, vin, tc: float, rate: float, raw: Path, figure: str) -> None:
    """The crossing must lie on the ramp of the run's own rate: a threshold outside the slow window
    would be read on a fast segment and extrapolated as if slow."""
    dt = min(2e-6, 0.2e-3 / rate)
    slope = abs(value_at(t, vin, tc + dt) - value_at(t, vin, tc - dt)) / (2 * dt)
    if abs(slope - rate) > 0.1 * rate:
        raise MeasureError(f"{raw}: the crossing at {tc:.6g} s lies where VIN moves at {slope:.4g} V/s, "
                           f"not at the run's {rate:.4g} V/s: the threshold is outside the slow "
                           f"window (figure {figure})")


def static(v_fast: float, v_slow: float, r_fast: float, r_slow: float) -> float:
    """Extrapolate two readings to zero rate. The comparator's lag on a ramp of rate r grows as
    sqrt(r), so a threshold read at rate r is V(r) = V0 + k*sqrt(r), and readings at r2 > r3 give
        V0 = (V3*sqrt(r2) - V2*sqrt(r3)) / (sqrt(r2) - sqrt(r3))."""
    s_f, s_s = np.sqrt(r_fast), np.sqrt(r_slow)
    if not s_f > s_s > 0:
        raise MeasureError(f"ramp rates {r_fast} and {r_slow} V/s are not two distinct slow rates")
    return float((v_slow * s_f - v_fast * s_s) / (s_f - s_s))


def dropout_on(run: Path, k: int) -> float:
    """VIN - VOUT where VOUT has fallen 100 mV from its regulated value, on run k's fall."""
    raw, meta, t, head, vout, _ = load_run(run, k, "vl_ratio")
    fall = t <= meta["t7"]
    _, drop, tc = dropout_point(t[fall], (head + vout)[fall], vout[fall], meta["reg_from"],
                                meta["reg_to"], raw, "vl_ratio")
    check_rate(t, head + vout, tc, meta["rate_vps"], raw, "vl_ratio")
    return drop


def fault_delay(run: Path, vl0: float) -> float:
    """From VIN - VOUT crossing the static VL on run 4's 1 V/ms fall to FAULT's fall."""
    raw, meta, t, head, _, fault = load_run(run, 4, "fault_delay_us")
    tx = first_crossing(t, head, vl0, "fall", raw, "fault_delay_us", after=meta["reg_to"],
                        before=meta["t7"])
    tf = first_crossing(t, fault, FAULT_LEVEL, "fall", raw, "fault_delay_us",
                        after=meta["reg_to"], before=meta["t7"])
    if tf < tx:
        raise MeasureError(f"{raw}: FAULT fell {1e6 * (tx - tf):.3g} us before VIN - VOUT reached "
                           f"the static VL {1e3 * vl0:.4g} mV (figure fault_delay_us)")
    # FAULT's fall must lie on the deck's 20 ns grid: outside it the time step is up to 1 us
    for key in ("grid_from", "grid_to"):
        if key not in meta:
            raise MeasureError(f"{run / 'flag_meta4.txt'}: no {key} (figure fault_delay_us)")
    if not meta["grid_from"] <= tf <= meta["grid_to"]:
        raise MeasureError(f"{raw}: FAULT fell at {1e6 * tf:.4g} us, outside the 20 ns grid "
                           f"({1e6 * meta['grid_from']:.4g} to {1e6 * meta['grid_to']:.4g} us) "
                           "(figure fault_delay_us)")
    return tf - tx


def measure(run: Path) -> dict[str, float]:
    r2, vl2, vh2 = thresholds(run, 2, "vl_mv")
    r3, vl3, vh3 = thresholds(run, 3, "vl_mv")
    vl0, vh0 = static(vl2, vl3, r2, r3), static(vh2, vh3, r2, r3)
    dropout = dropout_on(run, 3)
    if not dropout > 0:
        raise MeasureError(f"{run}: dropout {dropout:.4g} V is not positive (figure vl_ratio)")
    return {
        "vl_mv": 1e3 * vl0,
        "vh_mv": 1e3 * vh0,
        "hyst_mv": 1e3 * (vh0 - vl0),
        "vl_ratio": vl0 / dropout,
        "dropout_mv": 1e3 * dropout,
        "fault_delay_us": 1e6 * fault_delay(run, vl0),
        "rate2_vps": r2,
        "hyst_rate2_mv": 1e3 * (vh2 - vl2),
        "rate3_vps": r3,
        "hyst_rate3_mv": 1e3 * (vh3 - vl3),
        "hyst_rate_diff_mv": 1e3 * abs((vh2 - vl2) - (vh3 - vl3)),
        "vl_rate3_mv": 1e3 * vl3,
    }


if __name__ == "__main__":
    main(measure)
