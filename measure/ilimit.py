"""ilimit bench: the current the regulator sources into VOUT held at 3.0 V, in mA."""
from pathlib import Path

import numpy as np

from measure.common import MeasureError, load_tran, main, read_meta, window_mean


def measure(run: Path) -> dict[str, float]:
    raw = run / "ilimit.raw"
    meta = read_meta(run / "ilimit_meta.txt", "ilim_ma")
    data = load_tran(raw, ["i(vhold)"], meta["tstop_s"], "ilim_ma")
    t, i = data["time"], data["i(vhold)"]
    # current flows from the regulator into the + node of the holding source: i(vhold) > 0
    ilim = window_mean(t, i, meta["t_from"], meta["tstop_s"], raw, "ilim_ma")
    tail = i[t >= meta["t_from"]]
    ripple = float(np.max(tail) - np.min(tail))
    if ripple > 0.05 * abs(ilim):
        raise MeasureError(f"{raw}: limit current still moving by {ripple * 1e3:.3g} mA "
                           "over the last 100 us (figure ilim_ma)")
    return {"ilim_ma": ilim * 1e3}


if __name__ == "__main__":
    main(measure)
