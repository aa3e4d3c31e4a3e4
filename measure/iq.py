"""iq bench: mean current drawn from VIN at zero load, in uA."""
from pathlib import Path

from measure.common import MeasureError, load_tran, main, read_meta, value_at, window_mean


def measure(run: Path) -> dict[str, float]:
    meta = read_meta(run / "iq_meta.txt", "iq_ua")
    data = load_tran(run / "iq.raw", ["i(vin)", "v(vout)"], meta["tstop_s"], "iq_ua")
    t = data["time"]
    vout = value_at(t, data["v(vout)"], meta["tstop_s"])
    if abs(vout - 3.3) > 0.1:
        raise MeasureError(f"{run / 'iq.raw'}: VOUT {vout:.4g} V is not regulated (figure iq_ua)")
    # ngspice's source current flows into the + node: the supply's draw is -i(vin)
    iq = -window_mean(t, data["i(vin)"], meta["t_from"], meta["tstop_s"], run / "iq.raw", "iq_ua")
    return {"iq_ua": iq * 1e6, "vout_v": vout}


if __name__ == "__main__":
    main(measure)
