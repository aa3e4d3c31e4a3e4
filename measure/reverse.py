"""reverse bench: VOUT held above VIN. With VIN open (run 1) and with VIN at 0 V through 1 ohm
(run 2): the current drawn from the source that holds VOUT, and VIN's level, each as the mean of
the run's last 100 us, which must have settled."""
from pathlib import Path

import numpy as np

from measure.common import MeasureError, load_tran, main, read_meta, window_mean

SETTLED = 0.02  # the window may move by 2% of its mean
FLOOR = {"ma": 0.01, "v": 0.001}  # or by this much where the mean is small


def settled(t, y, t0, t1, raw, figure, unit) -> float:
    mean = window_mean(t, y, t0, t1, raw, figure)
    tail = y[t >= t0]
    ripple = float(np.max(tail) - np.min(tail))
    if ripple > max(SETTLED * abs(mean), FLOOR[unit]):
        raise MeasureError(f"{raw}: still moving by {ripple:.3g} {unit} over the window from "
                           f"{t0:.4g} s (figure {figure})")
    return mean


def measure(run: Path) -> dict[str, float]:
    meta = read_meta(run / "reverse_meta.txt", "irev_open_ma")
    out = {}
    for case in ("open", "short"):
        raw = run / f"reverse_{case}.raw"
        data = load_tran(raw, ["v(vin)", "i(vhold)"], meta["tstop_s"], f"irev_{case}_ma")
        t, t0, t1 = data["time"], meta["t_from"], meta["tstop_s"]
        # ngspice's source current flows into the + node: the holding source delivers -i(vhold)
        out[f"irev_{case}_ma"] = settled(t, -data["i(vhold)"] * 1e3, t0, t1, raw,
                                         f"irev_{case}_ma", "ma")
        out[f"vin_{case}_v"] = settled(t, data["v(vin)"], t0, t1, raw, f"vin_{case}_v", "v")
    return out


if __name__ == "__main__":
    main(measure)
