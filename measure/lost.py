"""lostref and lostbias benches: after a power-up, a reference or the bias current is lost while the
regulator runs; it must be regulated from t_settled to the loss.
low_after_us is the time from the loss's start to the last moment at which FAULT stood at or above
0.4 V: FAULT pulled low by then and held to the run's end. Where FAULT stands at or above 0.4 V at
the run's last point, it was never held low, and the figure is the whole time to the run's end."""
from pathlib import Path

from measure.common import check_regulated, crossings, load_tran, main, read_meta

VOL = 0.4  # FAULT's low level, a logic low for a 3.3 V input


def measure(run: Path) -> dict[str, float]:
    raw = run / "lost.raw"
    meta = read_meta(run / "lost_meta.txt", "low_after_us")
    data = load_tran(raw, ["v(vout)", "v(fault)"], meta["tstop_s"], "low_after_us")
    keep = data["time"] >= meta["t_settled"]
    t, vout, fault = data["time"][keep], data["v(vout)"][keep], data["v(fault)"][keep]
    t0 = meta["t_lose"]
    check_regulated(t, vout, fault, t0, raw, "low_after_us", "the loss")
    if fault[-1] >= VOL:
        t_low = float(t[-1])
    else:
        falls = crossings(t, fault, VOL, "fall")
        t_low = falls[-1]  # FAULT is low at the end and high at t0, so it fell at least once
    return {"low_after_us": (t_low - t0) * 1e6,
            "vout_end_v": float(vout[-1]), "fault_end_v": float(fault[-1])}


if __name__ == "__main__":
    main(measure)
