"""dropout bench: VIN - VOUT where VOUT has fallen 100 mV from its regulated value, in mV."""
from pathlib import Path

from measure.common import first_crossing, load_tran, main, read_meta, value_at, window_mean

DROP = 0.1  # the specification's definition: VOUT fallen 100 mV


def dropout_point(t, vin, vout, reg_from, reg_to, raw, figure):
    """Regulated VOUT, VIN - VOUT at the first fall of VOUT to 100 mV below it, and that time."""
    vreg = window_mean(t, vout, reg_from, reg_to, raw, figure)
    tc = first_crossing(t, vout, vreg - DROP, "fall", raw, figure, after=reg_to)
    return vreg, value_at(t, vin, tc) - value_at(t, vout, tc), tc


def measure(run: Path) -> dict[str, float]:
    raw = run / "dropout.raw"
    meta = read_meta(run / "dropout_meta.txt", "dropout_mv")
    data = load_tran(raw, ["v(vin)", "v(vout)"], meta["tstop_s"], "dropout_mv")
    vreg, drop, _ = dropout_point(data["time"], data["v(vin)"], data["v(vout)"],
                               meta["reg_from"], meta["reg_to"], raw, "dropout_mv")
    return {"dropout_mv": drop * 1e3, "vout_reg_v": vreg}


if __name__ == "__main__":
    main(measure)
