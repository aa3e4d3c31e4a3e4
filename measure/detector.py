"""detector bench: the drawn detector's hysteresis VH - VL at one sense current.

VL is VIN - VOUT where DO rises through VIN/2 on the slow fall, VH where it falls back on the slow
rise. Each run crosses both at its own rate; the two runs' readings are extrapolated to zero rate
with the flag bench's square-root law (measure.flag.static), and each crossing must lie on its
run's slow ramp (measure.flag.check_rate).
"""
from pathlib import Path

from measure.common import MeasureError, first_crossing, load_tran, main, read_meta, value_at
from measure.flag import check_rate, static

NAMES = ["v(vin)", "v(vout)", "v(do)"]


def thresholds(run: Path, k: int) -> tuple[float, float, float]:
    """(rate in V/s, VL, VH) of run k."""
    meta = read_meta(run / f"detector_meta{k}.txt", "hyst_mv")
    raw = run / f"detector_run{k}.raw"
    data = load_tran(raw, NAMES, meta["tstop_s"], "hyst_mv")
    t, vin, vout = data["time"], data["v(vin)"], data["v(vout)"]
    above = data["v(do)"] - vin / 2
    if above[0] > 0:
        raise MeasureError(f"{raw}: DO starts high, with VIN - VOUT at {vin[0] - vout[0]:.4g} V "
                           f"(figure hyst_mv)")
    tl = first_crossing(t, above, 0.0, "rise", raw, "vl_mv", after=meta["t2"], before=meta["t3"])
    th = first_crossing(t, above, 0.0, "fall", raw, "vh_mv", after=meta["t4"], before=meta["t5"])
    for tc, name in ((tl, "vl_mv"), (th, "vh_mv")):
        check_rate(t, vin, tc, meta["rate_vps"], raw, name)
    head = vin - vout
    return meta["rate_vps"], value_at(t, head, tl), value_at(t, head, th)


def measure(run: Path) -> dict[str, float]:
    r1, vl1, vh1 = thresholds(run, 1)
    r2, vl2, vh2 = thresholds(run, 2)
    vl0, vh0 = static(vl1, vl2, r1, r2), static(vh1, vh2, r1, r2)
    return {
        "vl_mv": 1e3 * vl0,
        "vh_mv": 1e3 * vh0,
        "hyst_mv": 1e3 * (vh0 - vl0),
        "rate1_vps": r1,
        "hyst_rate1_mv": 1e3 * (vh1 - vl1),
        "rate2_vps": r2,
        "hyst_rate2_mv": 1e3 * (vh2 - vl2),
    }


if __name__ == "__main__":
    main(measure)
