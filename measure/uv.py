"""uv bench: VOUT at FAULT's fall as % of 3.3 V, with DO and UV at that moment. The run starts
from a power-up: FAULT must stand high at the end of its hold (t_hold), and the trip is its first
fall after it. The trip must come from UV, with DO still 0: a fall with DO high or UV low is an
error, not a trip."""
from pathlib import Path

from measure.common import MeasureError, first_crossing, load_tran, main, read_meta, value_at

VNOM = 3.3
FAULT_LEVEL = 1.65
# DO and UV are read this long after FAULT's fall: FAULT crosses 1.65 V while the flag that pulled
# it is still on its way to VIN, and VOUT keeps falling, so neither flag changes in between.
SETTLE_S = 5e-6


def measure(run: Path) -> dict[str, float]:
    raw = run / "uv.raw"
    meta = read_meta(run / "uv_meta.txt", "trip_pct")
    data = load_tran(raw, ["v(vin)", "v(vout)", "v(fault)", "v(xdut.do)", "v(xdut.uv)"],
                     meta["tstop_s"], "trip_pct")
    t = data["time"]
    if value_at(t, data["v(fault)"], meta["t_hold"]) < FAULT_LEVEL:
        raise MeasureError(f"{raw}: FAULT low at the end of the power-up's hold, "
                           f"{meta['t_hold']:.4g} s (figure trip_pct)")
    tc = first_crossing(t, data["v(fault)"], FAULT_LEVEL, "fall", raw, "trip_pct",
                        after=meta["t_hold"])
    if tc < meta["t_slow"]:
        raise MeasureError(f"{raw}: FAULT fell at {tc:.4g} s, before the slow drag began "
                           "(figure trip_pct)")
    ts = tc + SETTLE_S
    if ts > t[-1]:
        raise MeasureError(f"{raw}: FAULT fell at {tc:.4g} s, too near the run's end to read DO "
                           "and UV (figure trip_pct)")
    vin = value_at(t, data["v(vin)"], ts)
    logic = {name: float(value_at(t, data[f"v(xdut.{name})"], ts) > vin / 2)
             for name in ("do", "uv")}
    if logic["do"] or not logic["uv"]:
        raise MeasureError(f"{raw}: FAULT fell at {tc:.4g} s with DO {logic['do']:g} and UV "
                           f"{logic['uv']:g}: the trip is not the undervoltage comparator's "
                           "(figure trip_pct)")
    return {"trip_pct": value_at(t, data["v(vout)"], tc) / VNOM * 100.0,
            "do_at_trip": logic["do"], "uv_at_trip": logic["uv"]}


if __name__ == "__main__":
    main(measure)
