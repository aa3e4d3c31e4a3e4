"""faulthold bench: as VIN falls slowly to 0 V, the VIN at which FAULT, once pulled below 0.4 V,
first rises above it again (the lowest VIN down to which FAULT is held low), and the VIN where it
first fell."""
from pathlib import Path

from measure.common import MeasureError, crossings, first_crossing, load_tran, main, read_meta, value_at

VOL = 0.4  # FAULT's low level, a logic low for a 3.3 V input


def measure(run: Path) -> dict[str, float]:
    raw = run / "faulthold.raw"
    meta = read_meta(run / "faulthold_meta.txt", "vin_release_v")
    data = load_tran(raw, ["v(vin)", "v(vout)", "v(fault)"], meta["tstop_s"], "vin_release_v")
    t, vin, fault = data["time"], data["v(vin)"], data["v(fault)"]
    if fault[0] < VOL:
        raise MeasureError(f"{raw}: FAULT is low at the start, in regulation (figure vin_fall_v)")
    t_fall = first_crossing(t, fault, VOL, "fall", raw, "vin_fall_v")
    t_rise = first_crossing(t, fault, VOL, "rise", raw, "vin_release_v", after=t_fall)
    # a second low interval after the release would mean FAULT let go and came back
    again = [tc for tc in crossings(t, fault, VOL, "fall") if tc > t_rise]
    return {"vin_fall_v": value_at(t, vin, t_fall), "vin_release_v": value_at(t, vin, t_rise),
            "vout_release_v": value_at(t, data["v(vout)"], t_rise),
            "low_again": float(len(again))}


if __name__ == "__main__":
    main(measure)
