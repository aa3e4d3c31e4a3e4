"""budget bench: the flag's falling threshold taken apart, for the VL/dropout error budget.

Read on run 2, where VIN falls at 12.5 V/s through both windows:
    VL       = VIN - VOUT where DO rises through 1.65 V
    G        = VIN - V(INP) one millivolt of VIN before that (MP3 on: Istring*R1)
    Vos      = VL - G, the comparator's input V(INP) - V(VOUT) at its trip (offset plus its lag on
               the ramp)
    ISNS     = the replica's current through Visns, at the same time as G
    dropout  = VIN - VOUT where VOUT has fallen 100 mV from its regulated value
so that VL = G + Vos exactly, and the ratio is VL/dropout.
"""
from pathlib import Path

from measure.common import MeasureError, first_crossing, load_tran, main, read_meta, value_at
from measure.dropout import dropout_point
from measure.flag import check_rate

DO_LEVEL = 1.65
G_LEAD_V = 1e-3  # G and ISNS are read this far in VIN before DO's rise
NAMES = ["v(vin)", "v(vout)", "v(xdut.do)", "v(xdut.xdet.inp)", "i(visns)"]


def measure(run: Path) -> dict[str, float]:
    figure = "budget"
    meta = read_meta(run / "budget_meta2.txt", figure)
    raw = run / "budget_run2.raw"
    data = load_tran(raw, NAMES, meta["tstop_s"], figure)
    t, vin, vout = data["time"], data["v(vin)"], data["v(vout)"]
    do, inp, isns = data["v(xdut.do)"], data["v(xdut.xdet.inp)"], data["i(visns)"]
    # the run powers up first: DO must be low while VIN is held, before the ramp
    hold = (t >= meta["reg_from"]) & (t <= meta["reg_to"])
    if not hold.any():
        raise MeasureError(f"{raw}: no points in the hold before the ramp (figure {figure})")
    if do[hold].max() > DO_LEVEL:
        raise MeasureError(f"{raw}: DO high before the ramp (figure {figure})")
    rate = meta["rate_vps"]
    # the trip and the dropout point must each lie in their own slow window
    t_trip = first_crossing(t, do, DO_LEVEL, "rise", raw, "vl_mv", after=meta["reg_to"])
    if not meta["t2"] <= t_trip <= meta["t3"]:
        raise MeasureError(f"{raw}: DO rises at {t_trip:.6g} s, outside the slow window "
                           f"{meta['t2']:.6g} to {meta['t3']:.6g} s (figure vl_mv)")
    check_rate(t, vin, t_trip, rate, raw, "vl_mv")
    t_g = t_trip - G_LEAD_V / rate
    if t_g < meta["t2"]:
        raise MeasureError(f"{raw}: the string is read before the slow window (figure g_mv)")
    vl = value_at(t, vin, t_trip) - value_at(t, vout, t_trip)
    g = value_at(t, vin, t_g) - value_at(t, inp, t_g)
    i_sns = value_at(t, isns, t_g)
    if not i_sns > 0:
        raise MeasureError(f"{raw}: sensed current {i_sns:.4g} A is not positive (figure isns_ua)")
    vreg, drop, t_drop = dropout_point(t, vin, vout, meta["reg_from"], meta["reg_to"], raw,
                                       "dropout_mv")
    if not meta["t4"] <= t_drop <= meta["t5"]:
        raise MeasureError(f"{raw}: dropout point at {t_drop:.6g} s, outside the slow window "
                           f"{meta['t4']:.6g} to {meta['t5']:.6g} s (figure dropout_mv)")
    check_rate(t, vin, t_drop, rate, raw, "dropout_mv")
    if not drop > 0:
        raise MeasureError(f"{raw}: dropout {drop:.4g} V is not positive (figure dropout_mv)")
    return {
        "vl_mv": 1e3 * vl,
        "g_mv": 1e3 * g,
        "vos_mv": 1e3 * (vl - g),
        "isns_ua": 1e6 * i_sns,
        "dropout_mv": 1e3 * drop,
        "vl_ratio": vl / drop,
        "vout_reg_v": vreg,
        "rate_vps": rate,
    }


if __name__ == "__main__":
    main(measure)
