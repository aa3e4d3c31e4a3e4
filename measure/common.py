"""Shared reading and crossing code for the bench posts.

Every failure is a MeasureError naming the file and the figure; the command-line wrapper turns it
into a message on stderr and exit status 1. Nothing here returns a zero or a default in place of a
figure that could not be measured.
"""
from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure could not be measured."""


def run_dir(argv: list[str] | None = None) -> Path:
    """The folder holding the run's raw files: the first argument, else $SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        return Path(argv[0])
    env = os.environ.get("SIGNOFF_DIR")
    if not env:
        raise MeasureError("no run folder: give it as an argument or set SIGNOFF_DIR")
    return Path(env)


NGSPICE_LOG = "run.log"
FALLBACK = "Transient op started"
ANALYSIS_START = "Doing analysis at TEMP"
ANALYSIS_COMMANDS = ("op", "ac", "dc", "tran", "noise", "tf", "pz", "sens", "disto")


def deck_analyses(deck: Path) -> list[str]:
    """The analysis commands of a deck in the order they are written, dot cards and .control lines
    alike; empty if the deck is not there. A loop in .control runs its lines more than once, so the
    list names the log's analyses only where their counts agree."""
    if not deck.is_file():
        return []
    found = []
    for line in deck.read_text(errors="replace").splitlines():
        words = line.strip().lower().split()
        if words and words[0].lstrip(".") in ANALYSIS_COMMANDS:
            found.append(words[0].lstrip("."))
    return found


def check_dc_points(log: Path, deck: Path | None = None) -> None:
    """Refuse a run in which ngspice kept a transient snapshot as an operating point.

    When gmin and source stepping both fail, ngspice runs a short transient and keeps its end as the
    operating point ("Transient op started" in its log): a snapshot of the circuit on its way, not
    a DC solution, which the analysis after it then takes as its starting point. Any figure from
    such a run is refused, naming the log and the analysis (counted by the log's "Doing analysis"
    lines, which ngspice prints at the start of each). A missing log, or one that records no
    analysis, is an error too: the point can't be checked."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log}: no ngspice log, so the run's operating points can't be checked")
    lines = log.read_text(errors="replace").splitlines()
    starts = [i for i, ln in enumerate(lines) if ANALYSIS_START in ln]
    if not starts:
        raise MeasureError(f"{log}: the ngspice log records no analysis")
    kinds = deck_analyses(deck) if deck is not None else []
    for i, line in enumerate(lines):
        if FALLBACK not in line:
            continue
        before = [k for k, s in enumerate(starts) if s < i]
        if not before:
            raise MeasureError(f"{log}, line {i + 1}: {FALLBACK!r} before any analysis: "
                               "an operating point is a transient snapshot, not a DC solution")
        n = before[-1]
        seg_end = starts[n + 1] if n + 1 < len(starts) else len(lines)
        temp = re.search(r"TEMP\s*=\s*(\S+)", lines[starts[n]])
        if len(kinds) == len(starts):
            kind = kinds[n]
        elif any("Initial Transient Solution" in ln for ln in lines[starts[n]:seg_end]):
            kind = "tran"
        else:
            kind = "analysis"
        at = f" at {float(temp.group(1)):g} C" if temp else ""
        raise MeasureError(f"{log}, line {i + 1}: {FALLBACK!r} in analysis {n + 1} of "
                           f"{len(starts)} ({kind}{at}): gmin and source stepping failed and its "
                           "operating point is a transient snapshot, not a DC solution")


def load_raw(path: Path, names: list[str], figure: str) -> dict[str, np.ndarray]:
    """Read the named traces of a raw file; any problem is an error naming the file and figure."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file (figure {figure})")
    try:
        raw = RawRead(str(path), verbose=False)
        present = {n.lower(): n for n in raw.get_trace_names()}
        out = {}
        for name in names:
            key = present.get(name.lower())
            if key is None:
                raise MeasureError(f"{path}: trace {name} missing (figure {figure})")
            out[name] = np.asarray(raw.get_trace(key).get_wave())
    except MeasureError:
        raise
    except Exception as exc:  # spicelib raises many kinds on a damaged file
        raise MeasureError(f"{path}: unreadable raw file ({type(exc).__name__}: {exc}) "
                           f"(figure {figure})") from exc
    lengths = {len(v) for v in out.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise MeasureError(f"{path}: traces empty or of unequal length (figure {figure})")
    for name, wave in out.items():
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{path}: trace {name} holds NaN or inf (figure {figure})")
    return out


def load_tran(path: Path, names: list[str], tstop: float, figure: str) -> dict[str, np.ndarray]:
    """A transient's traces, with its time axis checked: real, increasing, reaching tstop."""
    data = load_raw(path, ["time", *names], figure)
    t = np.real(data["time"])
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time axis is not increasing (figure {figure})")
    check_stop(t, tstop, path, figure)
    data["time"] = t
    for name in names:
        data[name] = np.real(data[name])
    return data


def check_stop(t: np.ndarray, tstop: float, path: Path, figure: str) -> None:
    """A transient whose last point falls short of its stop time is an error."""
    if not (tstop > 0):
        raise MeasureError(f"{path}: no stop time given (figure {figure})")
    if t[-1] < tstop * (1 - 1e-6):
        raise MeasureError(f"{path}: transient ends at {t[-1]:.6g} s, short of its stop time "
                           f"{tstop:.6g} s (figure {figure})")


def read_meta(path: Path, figure: str) -> dict[str, float]:
    """The scalars a deck wrote with `wrdata` (wr_vecnames, wr_singlescale)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such meta file (figure {figure})")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2 or len(lines[0]) != len(lines[1]):
        raise MeasureError(f"{path}: meta file not in wrdata form (figure {figure})")
    try:
        values = [float(v) for v in lines[1]]
    except ValueError as exc:
        raise MeasureError(f"{path}: unparsed meta line {lines[1]} (figure {figure})") from exc
    # the first column is wrdata's scale
    return dict(zip(lines[0][1:], values[1:]))


def crossings(t: np.ndarray, y: np.ndarray, level: float, direction: str) -> list[float]:
    """Times where y crosses level, linearly interpolated; direction 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    above = y > level
    if direction == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    out = []
    for i in idx:
        y0, y1 = y[i], y[i + 1]
        frac = 0.0 if y1 == y0 else (level - y0) / (y1 - y0)
        out.append(float(t[i] + frac * (t[i + 1] - t[i])))
    return out


def first_crossing(t, y, level, direction, path, figure, after=None, before=None) -> float:
    """The first crossing in the window; a missing crossing is an error."""
    for tc in crossings(t, y, level, direction):
        if (after is None or tc >= after) and (before is None or tc <= before):
            return tc
    span = f" between {after} and {before} s" if after is not None or before is not None else ""
    raise MeasureError(f"{path}: no {direction} of level {level:g}{span} (figure {figure})")


def check_regulated(t, vout, fault, t_to: float, raw, figure: str, before: str) -> None:
    """A run counts only if, up to t_to, FAULT stands high (over 1.65 V) and VOUT lies within 3% of
    3.3 V; `before` names the event, for the message."""
    held = t <= t_to
    if np.any(fault[held] < 1.65) or np.any(np.abs(vout[held] - 3.3) > 0.03 * 3.3):
        raise MeasureError(f"{raw}: the run does not start regulated (FAULT high, VOUT within 3%) "
                           f"before {before} (figure {figure})")


def value_at(t: np.ndarray, y: np.ndarray, tq: float) -> float:
    return float(np.interp(tq, t, y))


def low_intervals(t: np.ndarray, y: np.ndarray, level: float) -> int:
    """Count the intervals where y is below level: falling edges, plus one if it starts low."""
    starts_low = 1 if y[0] < level else 0
    return starts_low + len(crossings(t, y, level, "fall"))


def window_mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float, path, figure) -> float:
    """Time-weighted mean of y over [t0, t1]."""
    tol = 1e-6 * max(abs(t[-1]), 1e-12)
    if t0 < t[0] - tol or t1 > t[-1] + tol or t1 <= t0:
        raise MeasureError(f"{path}: window {t0}..{t1} s outside the run (figure {figure})")
    t1 = min(t1, float(t[-1]))
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    return float(np.trapezoid(np.interp(grid, t, y), grid) / (t1 - t0))


def emit(name: str, value: float) -> None:
    """Print a figure as signoff reads it: `name = number`."""
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} is not finite ({value})")
    print(f"{name} = {value:.6g}")


def main(measure) -> None:
    """Refuse a run whose ngspice log shows an operating point from the transient fallback, then
    run measure(run_dir) and print its figures; any MeasureError exits 1."""
    try:
        run = run_dir()
        check_dc_points(run / NGSPICE_LOG, run / "run.sp")
        figures = measure(run)
        for name, value in figures.items():
            emit(name, value)
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
