"""Writes ngspice-style binary raw files for the measurement tests (the form ngspice's `write` gives)."""
from pathlib import Path

import numpy as np


def write_raw(path: Path, traces: dict[str, np.ndarray], plotname: str = "Transient Analysis",
              kinds: dict[str, str] | None = None) -> Path:
    """Real or complex traces, the first one being the scale; all of one length."""
    names = list(traces)
    cplx = any(np.iscomplexobj(v) for v in traces.values())
    if cplx:
        cols = [np.asarray(traces[n], dtype=complex) for n in names]
        data = np.column_stack([x for c in cols for x in (c.real, c.imag)]).astype("<f8")
    else:
        data = np.column_stack([np.asarray(traces[n], dtype="<f8") for n in names])
    kinds = kinds or {}
    scale_kind = "time" if names[0] == "time" else "frequency"
    lines = ["Title: * measurement test case", "Date: test", "Command: ngspice-45, test writer",
             f"Plotname: {plotname}", f"Flags: {'complex' if cplx else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {len(data)}", "Variables:"]
    for i, n in enumerate(names):
        kind = scale_kind if i == 0 else kinds.get(n, "current" if n.startswith("i(") else "voltage")
        lines.append(f"\t{i}\t{n}\t{kind}")
    lines.append("Binary:")
    path = Path(path)
    path.write_bytes(("\n".join(lines) + "\n").encode("ascii") + data.tobytes())
    return path


def write_meta(path: Path, values: dict[str, float]) -> Path:
    """A meta file in the form of ngspice's wrdata with wr_vecnames and wr_singlescale: a scale
    column first, then one column per scalar."""
    names = ["scale", *values]
    nums = [0.0, *values.values()]
    Path(path).write_text(" ".join(f"{n:>15}" for n in names) + "\n"
                          + " ".join(f"{v:15.8e}" for v in nums) + "\n")
    return Path(path)


def pwl(points: list[list[float]], extra: int = 2001) -> tuple[np.ndarray, np.ndarray]:
    """A piecewise-linear waveform, sampled on a uniform grid joined with its own corners."""
    p = np.asarray(points, dtype=float)
    grid = np.union1d(np.linspace(p[0, 0], p[-1, 0], extra), p[:, 0])
    return grid, np.interp(grid, p[:, 0], p[:, 1])


def sampled(points, grid_us):
    """A PWL waveform, [[time_us, value], ...], at the grid's times."""
    p = np.asarray(points, dtype=float)
    return np.interp(grid_us, p[:, 0], p[:, 1])


def grid(points_lists, tstop_us, n):
    """n even steps to tstop_us, with every PWL corner of the waveforms added."""
    corners = [p[0] for pts in points_lists for p in pts]
    return np.union1d(np.linspace(0, tstop_us, n), corners)


def write_injection(folder: Path, stem: str, drive: str, load: str, source: str, t: np.ndarray,
                    f: np.ndarray, loading: float = 0.1) -> None:
    """The two AC runs of a double-injection break (STEM_acv.raw, STEM_aci.raw) for a loop whose
    gain is t, with the driving side's impedance `loading` times the load's: the loop without the
    load would read A = t (1 + loading), and the runs give Tv = A + loading and Ti =
    (A + 1) / loading, in ngspice's signs (i(SOURCE) counted from the load side to the driving
    side)."""
    a = t * (1 + loading)
    tv, ti = a + loading, (a + 1) / loading
    write_raw(Path(folder) / f"{stem}_acv.raw",
              {"frequency": f, f"v({drive})": -tv, f"v({load})": np.ones_like(tv)},
              plotname="AC Analysis")
    write_raw(Path(folder) / f"{stem}_aci.raw", {"frequency": f, f"i({source})": ti / (1 + ti)},
              plotname="AC Analysis")
