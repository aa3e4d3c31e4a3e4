"""ilimit bench: the current the regulator sources into VOUT held at a voltage, in mA, and the
current it draws from VIN (an upper bound of the output current, positive even where the pass
device has no headroom)."""
from pathlib import Path

import numpy as np

from measure.common import MeasureError, load_tran, main, read_meta, window_mean

SETTLED_MA = 1.0  # the last 100 us may move by 5% of the figure, or by this much where it is small


def settled_mean(t, i, t_from, t_to, raw, figure) -> float:
    mean = window_mean(t, i, t_from, t_to, raw, figure)
    tail = i[t >= t_from]
    ripple = float(np.max(tail) - np.min(tail))
    if ripple > max(0.05 * abs(mean), SETTLED_MA * 1e-3):
        raise MeasureError(f"{raw}: current still moving by {ripple * 1e3:.3g} mA over the last "
                           f"100 us (figure {figure})")
    return mean


def measure(run: Path) -> dict[str, float]:
    raw = run / "ilimit.raw"
    meta = read_meta(run / "ilimit_meta.txt", "ilim_ma")
    data = load_tran(raw, ["i(vhold)", "i(vin)"], meta["tstop_s"], "ilim_ma")
    t = data["time"]
    # current flows from the regulator into the + node of the holding source: i(vhold) > 0;
    # the supply's draw is -i(vin)
    ilim = settled_mean(t, data["i(vhold)"], meta["t_from"], meta["tstop_s"], raw, "ilim_ma")
    iin = settled_mean(t, -data["i(vin)"], meta["t_from"], meta["tstop_s"], raw, "iin_ma")
    return {"ilim_ma": ilim * 1e3, "iin_ma": iin * 1e3}


if __name__ == "__main__":
    main(measure)
