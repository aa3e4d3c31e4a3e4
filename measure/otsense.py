"""otsense bench: the over-temperature sensor alone, one run a temperature.

Every run starts in a stated state (OT clear or set) and its end says on which side of the
threshold its temperature lies. The rising trip is the middle of the bracket between the highest
temperature that left OT clear and the lowest that set it, over the runs started clear (100 to
190 C); the release likewise over the runs started set (60 C to the trip). The bracket is made here
from the runs themselves, not taken from the deck's own bisection. A run that does not start in its
stated state, a missing or damaged run, a bracket that is not ordered, wider than 0.5 C or not
closed by its end runs is an error, never a figure. fault_delay_us runs from OT passing a tenth of
VIN on its way up to FAULT's fall through 1.65 V, on a run 2 C above the trip started clear.

A run of the deck with only_hot set holds the 125 C run alone, as its scope file says
(otsense_scope_meta.txt), and gives ot_at_125 and the comparator's margin at 125 C alone; a run
without a scope file is an error."""
from pathlib import Path

import numpy as np

from measure.common import (MeasureError, crossings, load_raw, load_tran, main, read_meta,
                            window_mean)

FAULT_LEVEL = 1.65
OT_START = 0.1     # OT's rise: where it passes this share of VIN
RUNS = 10          # per search: the two ends, then eight halvings
BRACKET_C = 0.5    # the widest bracket that gives a figure
TRACES = ["v(vin)", "v(ot)", "v(xdut.out)", "v(xdut.x)", "v(fault)", "i(vsen)"]


def load_run(run: Path, name: str, figure: str, extra: tuple[str, ...] = ()) -> dict:
    """One run: its traces (TRACES and extra), temperature and starting state, with the start
    checked."""
    meta = read_meta(run / f"otsense_{name}_meta.txt", figure)
    for key in ("temp_c", "ot_start", "tstop_s"):
        if key not in meta or not np.isfinite(meta[key]):
            raise MeasureError(f"{run}/otsense_{name}_meta.txt: no {key} (figure {figure})")
    raw = run / f"otsense_{name}.raw"
    try:
        data = load_tran(raw, TRACES + list(extra), meta["tstop_s"], figure)
    except MeasureError as exc:
        # the deck stops a run at max_points time points: a stalled run, not a short one
        bound = meta.get("max_points")
        if bound and raw.is_file() and "short of its stop time" in str(exc):
            points = len(load_raw(raw, ["time"], figure)["time"])
            if points >= bound:
                raise MeasureError(f"{raw}: the run was stopped at the deck's bound of {points} "
                                   f"time points, at {meta['temp_c']:g} C: its steps collapsed "
                                   f"(figure {figure})") from exc
        raise
    half = data["v(vin)"] / 2
    want_set = meta["ot_start"] > 0.5
    # OT and OUT are high when set; X, the NOR's output that drives the hysteresis switch, is low
    for trace, high_when_set in (("v(ot)", True), ("v(xdut.out)", True), ("v(xdut.x)", False)):
        started_set = (data[trace][0] > half[0]) == high_when_set
        if started_set != want_set:
            raise MeasureError(f"{raw}: {trace} starts at {data[trace][0]:.3g} V, not "
                               f"{'set' if want_set else 'clear'} as the run asks "
                               f"(figure {figure})")
    data["temp_c"] = meta["temp_c"]
    data["started_set"] = want_set
    data["ends_set"] = bool(data["v(ot)"][-1] > half[-1])
    data["raw"] = raw
    return data


def bracket(run: Path, kind: str, started_set: bool, figure: str) -> tuple[float, float]:
    """(highest temperature ending clear, lowest ending set) over a search's runs."""
    runs = [load_run(run, f"{kind}{k}", figure) for k in range(RUNS)]
    for r in runs:
        if r["started_set"] != started_set:
            raise MeasureError(f"{r['raw']}: a {kind} run must start "
                               f"{'set' if started_set else 'clear'} (figure {figure})")
    low, high = runs[0], runs[1]
    if low["ends_set"]:
        raise MeasureError(f"{low['raw']}: OT is set at the search's low end, "
                           f"{low['temp_c']:g} C (figure {figure})")
    if not high["ends_set"]:
        raise MeasureError(f"{high['raw']}: OT is clear at the search's high end, "
                           f"{high['temp_c']:g} C (figure {figure})")
    clear = [r["temp_c"] for r in runs if not r["ends_set"]]
    hot = [r["temp_c"] for r in runs if r["ends_set"]]
    lo, hi = max(clear), min(hot)
    if lo >= hi:
        raise MeasureError(f"{run}: {kind} runs not ordered: clear at {lo:g} C, set at {hi:g} C "
                           f"(figure {figure})")
    if hi - lo > BRACKET_C:
        raise MeasureError(f"{run}: {kind} bracket {lo:g} to {hi:g} C wider than {BRACKET_C} C "
                           f"(figure {figure})")
    return lo, hi


def hot_figure(run: Path) -> dict[str, float]:
    """ot_at_125 from the 125 C run, which must start clear at 125 C, and the comparator's margin
    there: VREF less VP at the run's end, in mV (positive while VP lies under the trip)."""
    hot = load_run(run, "hot", "ot_at_125", ("v(vref)", "v(xdut.vp)"))
    if hot["started_set"] or abs(hot["temp_c"] - 125) > 0.01:
        raise MeasureError(f"{hot['raw']}: the 125 C run must start clear at 125 C "
                           "(figure ot_at_125)")
    return {"ot_at_125": 1.0 if hot["ends_set"] else 0.0,
            "margin_125_mv": float(hot["v(vref)"][-1] - hot["v(xdut.vp)"][-1]) * 1e3}


def measure(run: Path) -> dict[str, float]:
    scope = read_meta(run / "otsense_scope_meta.txt", "ot_at_125")
    if scope.get("only_hot") not in (0.0, 1.0):
        raise MeasureError(f"{run}/otsense_scope_meta.txt: no only_hot of 0 or 1 "
                           "(figure ot_at_125)")
    if scope["only_hot"]:
        return hot_figure(run)
    t_lo, t_hi = bracket(run, "rise", False, "trip_c")
    r_lo, r_hi = bracket(run, "fall", True, "release_c")
    trip, release = (t_lo + t_hi) / 2, (r_lo + r_hi) / 2

    iq = load_run(run, "iq", "iq_ua")
    if iq["started_set"] or iq["ends_set"] or abs(iq["temp_c"] - 27) > 0.01:
        raise MeasureError(f"{iq['raw']}: the current run must be at 27 C with OT clear "
                           "throughout (figure iq_ua)")
    t = iq["time"]
    iq_ua = window_mean(t, iq["i(vsen)"], t[-1] / 2, t[-1], iq["raw"], "iq_ua") * 1e6

    hot = hot_figure(run)

    dly = load_run(run, "delay", "fault_delay_us")
    if dly["started_set"] or not dly["temp_c"] > t_hi:
        raise MeasureError(f"{dly['raw']}: the delay run must start clear above the trip "
                           "(figure fault_delay_us)")
    t, vin = dly["time"], dly["v(vin)"]
    # OT's rise is timed where it leaves its low rail (a tenth of VIN): fault_output's NOR answers
    # at an NMOS threshold, before OT is half-way up, so FAULT may fall before OT reaches VIN/2
    ups = crossings(t, dly["v(ot)"] - OT_START * vin, 0.0, "rise")
    if not ups:
        raise MeasureError(f"{dly['raw']}: OT never rises above the trip (figure fault_delay_us)")
    falls = [tc for tc in crossings(t, dly["v(fault)"], FAULT_LEVEL, "fall") if tc >= ups[0]]
    if not falls:
        raise MeasureError(f"{dly['raw']}: FAULT never falls after OT rises "
                           "(figure fault_delay_us)")
    return {"trip_c": trip, "release_c": release, "hyst_c": trip - release, "iq_ua": iq_ua,
            **hot,
            "fault_delay_us": (falls[0] - ups[0]) * 1e6, "delay_temp_c": dly["temp_c"]}


if __name__ == "__main__":
    main(measure)
