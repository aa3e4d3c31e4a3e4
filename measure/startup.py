"""startup bench: VOUT's error after its first entry into the 3% band, FAULT's falling edges after
its first release, and the peak input current."""
from pathlib import Path

import numpy as np

from measure.common import MeasureError, crossings, load_tran, main, read_meta

VNOM = 3.3
BAND = 0.03
FAULT_LEVEL = 1.65


def band_entry(t, vout, raw, figure) -> float:
    """The first time VOUT lies inside 3.3 V +- 3%."""
    inside = np.abs(vout - VNOM) <= BAND * VNOM
    if not inside.any():
        raise MeasureError(f"{raw}: VOUT never enters the 3% band (figure {figure})")
    return float(t[np.argmax(inside)])


def release(t, fault, after, raw, figure) -> float:
    """FAULT's first rise through 1.65 V at or after `after`."""
    rises = [tc for tc in crossings(t, fault, FAULT_LEVEL, "rise") if tc >= after]
    if not rises:
        raise MeasureError(f"{raw}: FAULT is never released (figure {figure})")
    return rises[0]


def measure(run: Path) -> dict[str, float]:
    raw = run / "startup.raw"
    meta = read_meta(run / "startup_meta.txt", "vout_error_pct")
    data = load_tran(raw, ["v(vout)", "v(fault)", "i(vin)"], meta["tstop_s"], "vout_error_pct")
    t, vout, fault = data["time"], data["v(vout)"], data["v(fault)"]
    t_in = band_entry(t, vout, raw, "vout_error_pct")
    after = t >= t_in
    err = float(np.max(np.abs(vout[after] - VNOM)) / VNOM * 100.0)
    # FAULT is pulled up while VIN is still too low to drive it, so its release is the first rise
    # after it has been pulled low; a run where it never falls has no release to count from.
    falls = crossings(t, fault, FAULT_LEVEL, "fall")
    first_low = 0.0 if fault[0] < FAULT_LEVEL else (falls[0] if falls else None)
    if first_low is None:
        raise MeasureError(f"{raw}: FAULT is never pulled low during power-up, so it has no "
                           "release (figure fault_edges)")
    t_rel = release(t, fault, first_low, raw, "fault_edges")
    edges = sum(1 for tc in falls if tc > t_rel)
    # ngspice's source current flows into the + node: the supply's draw is -i(vin)
    return {"vout_error_pct": err, "fault_edges": float(edges),
            "iin_peak_ma": float(np.max(-data["i(vin)"])) * 1e3,
            "t_band_us": t_in * 1e6, "t_release_us": t_rel * 1e6,
            "t_ramp_end_us": meta["t_ramp_end"] * 1e6}


if __name__ == "__main__":
    main(measure)
