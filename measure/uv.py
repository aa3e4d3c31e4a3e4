"""uv bench: VOUT at FAULT's fall as % of 3.3 V, with DO and UV at that moment (review F8)."""
from pathlib import Path

from measure.common import MeasureError, first_crossing, load_tran, main, read_meta, value_at

VNOM = 3.3
FAULT_LEVEL = 1.65


def measure(run: Path) -> dict[str, float]:
    raw = run / "uv.raw"
    meta = read_meta(run / "uv_meta.txt", "trip_pct")
    data = load_tran(raw, ["v(vin)", "v(vout)", "v(fault)", "v(xdut.do)", "v(xdut.uv)"],
                     meta["tstop_s"], "trip_pct")
    t = data["time"]
    if data["v(fault)"][0] < FAULT_LEVEL:
        raise MeasureError(f"{raw}: FAULT starts low (figure trip_pct)")
    tc = first_crossing(t, data["v(fault)"], FAULT_LEVEL, "fall", raw, "trip_pct")
    if tc < meta["t_slow"]:
        raise MeasureError(f"{raw}: FAULT fell at {tc:.4g} s, before the slow drag began "
                           "(figure trip_pct)")
    vin = value_at(t, data["v(vin)"], tc)
    logic = {name: float(value_at(t, data[f"v(xdut.{name})"], tc) > vin / 2)
             for name in ("do", "uv")}
    return {"trip_pct": value_at(t, data["v(vout)"], tc) / VNOM * 100.0,
            "do_at_trip": logic["do"], "uv_at_trip": logic["uv"]}


if __name__ == "__main__":
    main(measure)
