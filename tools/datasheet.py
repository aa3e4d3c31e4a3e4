"""Writes doc/datasheet.md and its figures doc/ds_*.png from the last runs.

    python3 tools/datasheet.py RUNS FAULTHOLD_SIM "its command" REVERSE_SIM "its command"

RUNS holds the two sign-off runs, RUNS/mobilerailguard and RUNS/dropout_detector (`signoff run`):
the specification table is theirs, worst over corners and points, and the typical curves are read
from their raw files at tt. FAULTHOLD_SIM and REVERSE_SIM are the application-note runs of the
faulthold and reverse benches (`signoff sim ... --corner tt`), which `make datasheet` makes first.
The threshold curve is doc/threshold_curve.csv and .png (`make threshold-curve`), the detector's
picture doc/dropout_detector_layout.png (`make layout-png`).

Every figure in the sheet comes from a named run. A missing run, file, row, trace or figure, or an
unparsed line, is an error: a message on stderr and exit status 1, and nothing is written.
"""
from __future__ import annotations

import csv
import datetime
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from measure import loop  # noqa: E402
from measure.common import MeasureError, load_raw  # noqa: E402
from results_table import row_netlist, rows_of, table_rows  # noqa: E402
from threshold_curve import ot_defaults  # noqa: E402

DOC = ROOT / "doc"
CONFIG = "signoff/mobilerailguard.toml"
THRESHOLD_CSV = DOC / "threshold_curve.csv"
THRESHOLD_PNG = DOC / "threshold_curve.png"
THRESHOLD_COLUMNS = ["temp_c", "iload_ma", "vl_mv", "vh_mv", "dropout_mv", "status"]
STAGE = ROOT / "build" / "datasheet"

# The typical curves: the run folders (points at tt) of the regulator's sign-off that they show.
# The load step at the larger ESR, whose step in VOUT is the larger one.
LOAD_STEP = "regulation/tt_esr_0.1_vdd_5.5"
LOOP = ["loop/tt_esr_0.01_iload_0.0001", "loop/tt_esr_0.1_iload_0.0001",
        "loop/tt_esr_0.01_iload_0.05", "loop/tt_esr_0.1_iload_0.05"]
POWER_UP = "startup/tt_iload_0.05_trise_0.0001"
STEP_WINDOW_US = (1250, 1600)    # the load step's plot: the regulation bench's last two steps
POWER_UP_WINDOW_US = 200
ILIMIT_VDD = ["3.0", "3.3", "4.4", "5.5"]
ILIMIT_VHOLD = ["3.0", "1.5", "0.0"]
FAULTHOLD_POINTS = ["tt_iload_0.001", "tt_iload_0.05"]

WIDTH_IN, DPI = 8.0, 100  # 800 px wide


class SheetError(Exception):
    """The sheet cannot be written from these runs."""


# ---------------------------------------------------------------------------------------------
# reading the runs

class Run:
    """A run folder with the command that made it and its date."""

    def __init__(self, folder: Path, command: str, stamp_file: str):
        self.folder = Path(folder)
        self.command = command
        stamp = self.folder / stamp_file
        if not stamp.is_file():
            raise SheetError(f"{stamp}: no such file: run `{command}` first")
        when = datetime.datetime.fromtimestamp(stamp.stat().st_mtime, datetime.timezone.utc)
        self.date = when.date().isoformat()

    @property
    def name(self) -> str:
        return f"`{self.command}`, {self.date}"

    def point(self, rel: str) -> Path:
        folder = self.folder / "spec" / rel
        if not folder.is_dir():
            raise SheetError(f"{folder}: no such run folder in `{self.command}`")
        return folder


def post_figures(folder: Path) -> dict[str, float]:
    """The figures a bench's post printed in one run folder (post.log: `name = number` lines)."""
    log = folder / "post.log"
    if not log.is_file():
        raise SheetError(f"{log}: no such file")
    out = {}
    for line in log.read_text().splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        try:
            if not sep:
                raise ValueError(line)
            out[name.strip()] = float(value)
        except ValueError:
            raise SheetError(f"{log}: unparsed line: {line}") from None
    if not out:
        raise SheetError(f"{log}: no figures")
    return out


def figure(figs: dict[str, float], name: str, folder: Path) -> float:
    if name not in figs:
        raise SheetError(f"{folder / 'post.log'}: no figure {name}")
    return figs[name]


def raw(folder: Path, file: str, names: list[str]) -> dict[str, np.ndarray]:
    try:
        return load_raw(folder / file, names, "datasheet")
    except MeasureError as exc:
        raise SheetError(str(exc)) from exc


def deck_param(folder: Path, name: str) -> float:
    """A parameter of the deck that a run simulated (run.sp), as a number. The tool writes a run's
    own values after the deck's defaults, and the last definition is the one ngspice keeps."""
    found = []
    for line in deck_lines(folder):
        if line.lower().startswith(".param"):
            for tok in line.split()[1:]:
                key, sep, val = tok.partition("=")
                if sep and key.lower() == name:
                    found.append(val)
    return last_number(folder, found, f"parameter {name}")


def last_number(folder: Path, found: list[str], what: str) -> float:
    """The last of a deck's definitions of one value, as a number: the one ngspice keeps."""
    if not found:
        raise SheetError(f"{folder / 'run.sp'}: no {what}")
    try:
        return spice_number(found[-1])
    except ValueError:
        raise SheetError(f"{folder / 'run.sp'}: {what} is not a number: {found[-1]}") from None


SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
      "f": 1e-15}


def spice_number(tok: str) -> float:
    """A SPICE number with its scale suffix (1u, 2.2m, 10k, 1meg, 1e12)."""
    low = tok.lower()
    for suffix in sorted(SI, key=len, reverse=True):
        if low.endswith(suffix):
            try:
                return float(low[: -len(suffix)]) * SI[suffix]
            except ValueError:
                break
    return float(low)


def deck_lines(folder: Path) -> list[str]:
    deck = folder / "run.sp"
    if not deck.is_file():
        raise SheetError(f"{deck}: no such file")
    return deck.read_text().splitlines()


def element_value(folder: Path, name: str) -> float:
    """The value (last field) of one element of the deck that a run simulated, as a number."""
    for line in deck_lines(folder):
        fields = line.split()
        if fields and fields[0].lower() == name.lower():
            try:
                return spice_number(fields[-1])
            except ValueError:
                raise SheetError(f"{folder / 'run.sp'}: {name}'s value is not a number: "
                                 f"{fields[-1]}") from None
    raise SheetError(f"{folder / 'run.sp'}: no element {name}")


def pwl_points(folder: Path, name: str) -> list[tuple[float, float]]:
    """The corners (time in s, value) of an element's PWL in the deck that a run simulated; a PWL
    with an expression in it is an error."""
    for line in deck_lines(folder):
        fields = line.split()
        if fields and fields[0].lower() == name.lower():
            low = line.lower()
            if "pwl(" not in low or ")" not in low:
                raise SheetError(f"{folder / 'run.sp'}: {name} has no PWL")
            body = line[low.index("pwl(") + 4: line.rindex(")")].split()
            try:
                nums = [spice_number(x) for x in body]
            except ValueError:
                raise SheetError(f"{folder / 'run.sp'}: {name}'s PWL is not all numbers") from None
            if len(nums) < 4 or len(nums) % 2:
                raise SheetError(f"{folder / 'run.sp'}: {name}'s PWL has {len(nums)} numbers")
            return list(zip(nums[0::2], nums[1::2]))
    raise SheetError(f"{folder / 'run.sp'}: no element {name}")


def alter_param(folder: Path, name: str) -> float:
    """A parameter that the deck's control section sets with `alterparam` for its later runs."""
    found = []
    for line in deck_lines(folder):
        fields = line.replace("=", " = ").split()
        if len(fields) == 4 and fields[0].lower() == "alterparam" and fields[1].lower() == name \
                and fields[2] == "=":
            found.append(fields[3])
    return last_number(folder, found, f"alterparam {name}")


def ramps(points: list[tuple[float, float]]) -> str:
    """A PWL's moving segments in words: `from 5 V to 3 V in 2 ms, then to 0 V at 0.1 V/ms`."""
    parts = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 == v0 or t1 <= t0:
            continue
        rate = abs(v1 - v0) / (t1 - t0) * 1e-3
        words = f"to {v1:g} V at {fmt(rate)} V/ms"
        parts.append(words if parts else f"from {v0:g} V {words}")
    if not parts:
        raise SheetError("a PWL with no ramp")
    return ", then ".join(parts)


def values_of(run: Run) -> dict[str, list[dict]]:
    path = run.folder / "spec" / "values.csv"
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    out: dict[str, list[dict]] = {}
    with open(path) as fh:
        for rec in csv.DictReader(fh):
            try:
                rec["value"] = float(rec["value"])
            except (KeyError, ValueError, TypeError):
                raise SheetError(f"{path}: unparsed line: {rec}") from None
            out.setdefault(rec["row"], []).append(rec)
    return out


def verdict(run: Run) -> str:
    path = run.folder / "report.json"
    try:
        return json.loads(path.read_text())["verdict"]
    except (OSError, ValueError, KeyError) as exc:
        raise SheetError(f"{path}: no verdict ({exc})") from exc


def fmt(x: float, digits: int = 3) -> str:
    return f"{x:.{digits}g}"


# ---------------------------------------------------------------------------------------------
# the specification table

def drawn_cells(config: str) -> list[str]:
    with open(ROOT / config, "rb") as fh:
        cfg = tomllib.load(fh)
    return [c["name"] for c in cfg.get("cell", []) if c.get("layout") or c.get("extracted")]


def their(cells: list[str]) -> str:
    return "its" if len(cells) == 1 else "their"


def netlist_words(kinds: list[str], drawn: list[str]) -> str:
    words = []
    for kind in sorted(set(kinds)):
        if kind == "layout":
            words.append("extracted layout")
        elif kind == "schematic" and drawn:
            words.append(f"schematic, {', '.join(drawn)} from {their(drawn)} extracted layout")
        else:
            words.append(kind)
    return "; ".join(words) if words else "none"


def source(row: dict, recs: list[dict], config: str) -> str:
    """Model, schematic or extracted layout, from the values file's netlist column; where that
    says schematic while blocks are drawn, the drawn blocks that the row's bench simulates from
    their extraction (results_table.row_netlist)."""
    if row["figure"].startswith("model."):
        return "the model (model/ldo.va) against the transistors"
    kinds = {r["netlist"] for r in recs}
    if kinds == {"schematic"} and drawn_cells(config):
        words = row_netlist(config, row)
        return words if words == "schematic" else words.replace(" extracted", " from the extracted layout", 1)
    return netlist_words([r["netlist"] for r in recs], drawn_cells(config))


def run_source(run: Run, config: str, row: str | None = None) -> str:
    """The netlists that a run simulated, from its own netlists/ folder (a block's
    NAME.schematic.spice is its schematic, any other NAME.spice its extraction); where that folder
    is empty, from the netlist column of the run's records (of one row, or of all). A run that
    records neither is an error."""
    files = sorted((run.folder / "netlists").glob("*.spice"))
    if files:
        schem = sorted(f.name[: -len(".schematic.spice")] for f in files
                       if f.name.endswith(".schematic.spice"))
        extracted = sorted(f.stem for f in files if not f.name.endswith(".schematic.spice"))
        if schem and extracted:
            return f"schematic, {', '.join(extracted)} from {their(extracted)} extracted layout"
        return "extracted layout" if extracted else "schematic"
    values = values_of(run)
    recs = values.get(row, []) if row else [r for rs in values.values() for r in rs]
    if not recs:
        raise SheetError(f"{run.folder}: no netlists and no records"
                         + (f" of row {row}" if row else "") + ": its netlists are not known")
    return netlist_words([r["netlist"] for r in recs], drawn_cells(config))


def spec_table(runs: list[tuple[Run, str, str]]) -> list[str]:
    out = ["| Row | Limit | Worst over corners and points | Where | Source | Status | Run |",
           "|---|---|---|---|---|---|---|"]
    for n, (run, config, _) in enumerate(runs, start=1):
        rows, _ = rows_of(config)
        table = table_rows(run.folder / "spec")
        values = values_of(run)
        for row in rows:
            if row["about"] not in table:
                raise SheetError(f"row {row['name']} is not in {run.folder / 'spec' / 'table.md'}: "
                                 f"the run is older than {config}; run `{run.command}` again")
            _, limit, worst, unit, where, _, _, status = table[row["about"]]
            recs = values.get(row["name"], [])
            worst_txt = f"{worst} {unit}".strip() if worst else "none"
            src = source(row, recs, config) if (recs or row["figure"].startswith("model.")) else "none"
            out.append(f"| {row['name']}: {row['about']} | {limit} {unit} | {worst_txt} | "
                       f"{where or 'none'} | {src} | {status} | [{n}] |".replace("  ", " "))
    return out


# ---------------------------------------------------------------------------------------------
# figures

def new_figure(rows: int = 1, height: float = 4.5):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, height), sharex=True, squeeze=False)
    return plt, fig, [a[0] for a in axes]


def save(plt, fig, name: str, description: str) -> str:
    """Figures are staged in build/datasheet and moved to doc/ only once the whole sheet is made;
    each names its generator and its run in its metadata."""
    fig.tight_layout()
    STAGE.mkdir(parents=True, exist_ok=True)
    path = STAGE / name
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True},
                metadata={"Software": "tools/datasheet.py (make datasheet)",
                          "Description": description})
    plt.close(fig)
    size = path.stat().st_size
    if size > 100_000:
        raise SheetError(f"{path}: {size} bytes, over the 100 kB a sheet's figure may take")
    return name


def step_words(points: list[tuple[float, float]], t0: float, t1: float) -> str:
    """The steps of a load's PWL between t0 and t1 (s) in words: `1 to 50 mA at 1300 us (1 us
    edge)`; a window with no step is an error."""
    steps = []
    for (ta, ia), (tb, ib) in zip(points, points[1:]):
        if ia != ib and t0 <= ta and tb <= t1:
            steps.append(f"{ia * 1e3:g} to {ib * 1e3:g} mA at {ta * 1e6:g} us "
                         f"({(tb - ta) * 1e6:g} us edge)")
    if not steps:
        raise SheetError(f"no load step from {t0 * 1e6:g} to {t1 * 1e6:g} us")
    return ", ".join(steps)


def load_step(run: Run, src: str) -> tuple[str, dict, str]:
    folder = run.point(LOAD_STEP)
    d = raw(folder, "regulation.raw", ["time", "v(vout)"])
    t, v = np.real(d["time"]) * 1e6, np.real(d["v(vout)"])
    keep = (t >= STEP_WINDOW_US[0]) & (t <= STEP_WINDOW_US[1])
    if not keep.any():
        raise SheetError(f"{folder}: the run holds no points from {STEP_WINDOW_US[0]} to "
                         f"{STEP_WINDOW_US[1]} us")
    steps = step_words(pwl_points(folder, "Iload"), STEP_WINDOW_US[0] * 1e-6,
                       STEP_WINDOW_US[1] * 1e-6)
    what = (f"Load steps {steps}; tt, VIN {deck_param(folder, 'vdd'):g} V, "
            f"ESR {deck_param(folder, 'esr') * 1e3:g} mohm")
    plt, fig, (ax,) = new_figure(height=3.8)
    ax.plot(t[keep], (v[keep] - 3.3) * 1e3, lw=1)
    ax.axhline(0, color="0.6", lw=0.5)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("VOUT - 3.3 V (mV)")
    ax.set_title(f"{what}\nrun 1, regulation bench; {src}", fontsize=8)
    ax.grid(True, lw=0.3)
    desc = f"{what}. Run 1: {run.name}, regulation bench, {LOAD_STEP}; {src}."
    return save(plt, fig, "ds_load_step.png", desc), post_figures(folder), steps


def loop_gain(run: Run, src: str) -> tuple[str, dict]:
    plt, fig, (ax_m, ax_p) = new_figure(rows=2, height=5.8)
    pms = {}
    for rel in LOOP:
        folder = run.point(rel)
        try:
            f, tl = loop.injected_loop_gain(folder, "loop", "fbd", "fba", "vinj")
        except MeasureError as exc:
            raise SheetError(str(exc)) from exc
        esr, iload = deck_param(folder, "esr"), deck_param(folder, "iload")
        pm = figure(post_figures(folder), "pm_deg", folder)
        pms[rel] = pm
        label = f"{iload * 1e3:g} mA, ESR {esr * 1e3:g} mohm: PM {pm:.1f} deg"
        ax_m.semilogx(f, 20 * np.log10(np.abs(tl)), lw=1, label=label)
        phase = np.degrees(np.unwrap(np.angle(tl)))
        phase -= 360 * np.round(phase[0] / 360)
        ax_p.semilogx(f, phase, lw=1)
    ax_m.axhline(0, color="0.6", lw=0.5)
    ax_p.axhline(-180, color="0.6", lw=0.5)
    ax_m.set_ylabel("|T| (dB)")
    ax_p.set_ylabel("phase of T (deg)")
    ax_p.set_xlabel("frequency (Hz)")
    what = f"Loop gain T, tt, VIN {deck_param(folder, 'vdd'):g} V"
    ax_m.set_title(f"{what}\nrun 1, loop bench; {src}", fontsize=8)
    ax_m.legend(fontsize=7)
    for ax in (ax_m, ax_p):
        ax.grid(True, which="both", lw=0.3)
    desc = f"{what}. Run 1: {run.name}, loop bench, {', '.join(LOOP)}; {src}."
    return save(plt, fig, "ds_loop_gain.png", desc), pms


def power_up(run: Run, src: str) -> tuple[str, dict]:
    folder = run.point(POWER_UP)
    d = raw(folder, "startup.raw", ["time", "v(vout)", "v(fault)", "i(vin)"])
    t = np.real(d["time"]) * 1e6
    keep = t <= POWER_UP_WINDOW_US
    plt, fig, (ax_v, ax_i) = new_figure(rows=2, height=5.2)
    ax_v.plot(t[keep], np.real(d["v(vout)"])[keep], lw=1, label="VOUT")
    ax_v.plot(t[keep], np.real(d["v(fault)"])[keep], lw=1, label="FAULT (pulled up off chip)")
    ax_v.set_ylabel("V")
    ax_v.legend(fontsize=7)
    what = (f"Power-up: VIN 0 to {deck_param(folder, 'vdd'):g} V in "
            f"{deck_param(folder, 'trise') * 1e6:g} us, "
            f"{deck_param(folder, 'iload') * 1e3:g} mA resistive load, tt")
    ax_v.set_title(f"{what}\nrun 1, startup bench; {src}", fontsize=8)
    # ngspice's source current flows into the + node: the supply's draw is -i(vin)
    ax_i.plot(t[keep], -np.real(d["i(vin)"])[keep] * 1e3, lw=1, color="C2")
    ax_i.set_ylabel("input current (mA)")
    ax_i.set_xlabel("time (us)")
    for ax in (ax_v, ax_i):
        ax.grid(True, lw=0.3)
    desc = f"{what}. Run 1: {run.name}, startup bench, {POWER_UP}; {src}."
    return save(plt, fig, "ds_power_up.png", desc), post_figures(folder)


def threshold_curve() -> tuple[str, list[dict]]:
    for path in (THRESHOLD_CSV, THRESHOLD_PNG):
        if not path.is_file():
            raise SheetError(f"{path}: no such file: run `make threshold-curve` first")
    with open(THRESHOLD_CSV) as fh:
        # the generator's own line comes first, as a comment
        reader = csv.DictReader(line for line in fh if not line.startswith("#"))
        if reader.fieldnames != THRESHOLD_COLUMNS:
            raise SheetError(f"{THRESHOLD_CSV}: columns {reader.fieldnames}, not {THRESHOLD_COLUMNS}")
        recs = []
        for rec in reader:
            try:
                recs.append({k: (rec[k] if k == "status" else float(rec[k])) for k in THRESHOLD_COLUMNS})
            except (TypeError, ValueError):
                raise SheetError(f"{THRESHOLD_CSV}: unparsed line: {rec}") from None
    if not recs:
        raise SheetError(f"{THRESHOLD_CSV}: no points")
    when = datetime.datetime.fromtimestamp(THRESHOLD_CSV.stat().st_mtime, datetime.timezone.utc)
    return when.date().isoformat(), recs


def layout_picture(cell: str) -> str:
    png = DOC / f"{cell}_layout.png"
    if not png.is_file():
        raise SheetError(f"{png}: no such file: run `make layout-png` first")
    return png.name


# ---------------------------------------------------------------------------------------------
# application notes

def worst_by(recs: list[dict], key: str, lowest: bool) -> dict[str, dict]:
    """The worst record for each value of a point parameter (as in `esr=0.01`)."""
    out: dict[str, dict] = {}
    for r in recs:
        params = dict(p.split("=", 1) for p in r["where"].split()[1:] if "=" in p)
        if key not in params:
            continue
        k = params[key]
        if k not in out or (r["value"] < out[k]["value"]) == lowest:
            out[k] = r
    return out


def loads_of(recs: list[dict]) -> str:
    loads = sorted({float(p.split("=", 1)[1]) for r in recs for p in r["where"].split()
                    if p.startswith("iload=")})
    if not loads:
        raise SheetError("row phase_margin has no load points")
    return ", ".join(f"{x * 1e3:g}" for x in loads)


def capacitor_note(values: dict, run: Run) -> list[str]:
    for row in ("phase_margin", "limit_margin", "regulation"):
        if row not in values:
            raise SheetError(f"{run.folder}: no values of row {row}")
    pm = worst_by(values["phase_margin"], "esr", lowest=True)
    lim = worst_by(values["limit_margin"], "esr", lowest=True)
    reg = worst_by(values["regulation"], "esr", lowest=False)
    for d, row in ((pm, "phase_margin"), (lim, "limit_margin"), (reg, "regulation")):
        if set(d) != {"0.01", "0.1"}:
            raise SheetError(f"{run.folder}: row {row} lacks ESR 0.01 or 0.1 ohm")
    lines = ["| ESR | Loop phase margin, 0.1 to 50 mA (where) | Current-limit loop margin (where) | "
             "VOUT error, DC and load step (where) |", "|---|---|---|---|"]
    for esr in ("0.01", "0.1"):
        lines.append(f"| {float(esr) * 1e3:g} mohm | {fmt(pm[esr]['value'])} deg ({pm[esr]['where']}) | "
                     f"{fmt(lim[esr]['value'])} deg ({lim[esr]['where']}) | "
                     f"{fmt(reg[esr]['value'])} % ({reg[esr]['where']}) |")
    return lines


def faulthold_note(sim: Run) -> dict[str, float]:
    out = {}
    for p in FAULTHOLD_POINTS:
        folder = sim.point(f"faulthold/{p}")
        figs = post_figures(folder)
        out[p] = {k: figure(figs, k, folder) for k in ("vin_release_v", "vin_fall_v", "low_again")}
    return out


def ilimit_note(run: Run) -> dict[tuple[str, str], dict]:
    out = {}
    for vdd in ILIMIT_VDD:
        for vh in ILIMIT_VHOLD:
            folder = run.point(f"ilimit/tt_vdd_{vdd}_vhold_{vh}")
            figs = post_figures(folder)
            out[(vdd, vh)] = {k: figure(figs, k, folder) for k in ("ilim_ma", "iin_ma")}
    return out


def reverse_note(sim: Run) -> dict[str, float]:
    folder = sim.point("reverse/tt")
    figs = post_figures(folder)
    out = {k: figure(figs, k, folder) for k in ("irev_open_ma", "vin_open_v", "irev_short_ma",
                                                "vin_short_v")}
    out["vhold_v"] = deck_param(folder, "vhold")
    out["rsrc_open"] = deck_param(folder, "rsrc")
    out["rsrc_short"] = alter_param(folder, "rsrc")
    out["cvin"] = element_value(folder, "Cvin")
    out["rvin"] = element_value(folder, "Rvin")
    return out


def ot_note(run: Run) -> dict[str, str]:
    """The over-temperature trip and hysteresis at tt, from the otsense bench's run."""
    folder = run.point("otsense/tt")
    figs = post_figures(folder)
    return {"trip_tt": f"{fmt(figure(figs, 'trip_c', folder), 4)} C",
            "hyst_tt": f"{fmt(figure(figs, 'hyst_c', folder), 3)} C"}


def corner_points(run: Run, bench: str, corner: str | None = None) -> list[Path]:
    """A bench's run folders in a run, at one corner or at every corner, samples left out."""
    folder = run.folder / "spec" / bench
    found = sorted(d for d in folder.glob("*") if d.is_dir() and "sample" not in d.name
                   and (corner is None or d.name == corner or d.name.startswith(corner + "_")))
    if not found:
        raise SheetError(f"{folder}: no run folders" + (f" at {corner}" if corner else "")
                         + f" in `{run.command}`")
    return found


def span(figs: list[tuple[float, str]], unit: str, digits: int = 4, where: bool = True) -> str:
    """`a to b unit (where a; where b)` over (value, where) pairs; one value alone if they agree."""
    lo, hi = min(figs), max(figs)
    if fmt(lo[0], digits) == fmt(hi[0], digits):
        return f"{fmt(lo[0], digits)} {unit}" + (f" ({lo[1]})" if where else "")
    return (f"{fmt(lo[0], digits)} to {fmt(hi[0], digits)} {unit}"
            + (f" ({lo[1]}; {hi[1]})" if where else ""))


def point_figures(folders: list[Path], name: str) -> list[tuple[float, str]]:
    return [(figure(post_figures(f), name, f), f.name) for f in folders]


def release_note(run: Run, where: bool = True) -> str:
    """FAULT's release after a VIN dip at tt: the dip bench's t_release_us at its tt points where
    FAULT fell."""
    folders = [f for f in corner_points(run, "dip", "tt")
               if figure(post_figures(f), "intervals", f) > 0]
    if not folders:
        raise SheetError(f"{run.folder}: FAULT fell at no dip point at tt")
    return span(point_figures(folders, "t_release_us"), "us", where=where)


def refsag_note(run: Run) -> dict[str, str]:
    """VREF and VOUT at FAULT's fall as VREF sags, at every corner of the refsag bench."""
    folders = corner_points(run, "refsag")
    return {"vref": span(point_figures(folders, "vref_at_fault_v"), "V"),
            "vout": span(point_figures(folders, "vout_at_fault_v"), "V"),
            "corners": ", ".join(f.name for f in folders)}


def corners_of(recs: list[dict]) -> str:
    corners = sorted({r["where"].split()[0] for r in recs})
    samples = sum(1 for r in recs if " sample " in f" {r['where']} ")
    return ", ".join(corners) + (f"; {samples} mismatch samples" if samples else "")


# The rows that back "FAULT high means the supply is good", each with the side its limit bounds.
TRUST_ROWS = ["no_fault", "regulation", "startup_fault", "recovery", "recovery_fault",
              "dip_recovery", "loadstart_fault", "refsag", "refsag_release", "no_fault_mismatch"]


def trust_note(values: dict, table: dict, run: Run) -> list[str]:
    """One line a row: its text, its limit, its worst figure and where, and the corners it ran."""
    lines = ["| Row | Limit | Worst (where) | Corners and samples |", "|---|---|---|---|"]
    for row in TRUST_ROWS:
        recs = values.get(row)
        if not recs:
            raise SheetError(f"{run.folder}: no values of row {row}")
        _, limit, worst, unit, where, _, _, status = table[row_about(row)]
        lines.append(f"| {row}: {row_about(row)} | {limit} {unit} | {worst} {unit} ({where}) | "
                     f"{corners_of(recs)} |".replace("  ", " "))
    return lines


ABOUT: dict[str, str] = {}


def row_about(row: str) -> str:
    if row not in ABOUT:
        raise SheetError(f"row {row} is not in {CONFIG}")
    return ABOUT[row]


def worst_text(values: dict, row: str, run: Run, unit: str, lowest: bool) -> str:
    recs = values.get(row)
    if not recs:
        raise SheetError(f"{run.folder}: no values of row {row}")
    r = (min if lowest else max)(recs, key=lambda x: x["value"])
    return f"{fmt(r['value'], 4)} {unit} ({r['where']})"


def range_text(values: dict, row: str, run: Run, unit: str) -> str:
    recs = values.get(row)
    if not recs:
        raise SheetError(f"{run.folder}: no values of row {row}")
    return span([(r["value"], r["where"]) for r in recs], unit, where=False)


# ---------------------------------------------------------------------------------------------
# the sheet

DESCRIPTION = """\
mobilerailguard is a linear regulator IP for the SKY130 process, built from its 5 V devices only.
It turns a USB or battery rail of 3.0 to 5.5 V into 3.3 V for loads up to 50 mA, over -40 to
125 C, with a 1 uF ceramic capacitor on its output (the pins below). It is meant for
microcontroller systems on a chip that take their supply straight from a USB port or a lithium
cell and need to know, before their own supply goes, that the input is about to run out.

Its point is the FAULT flag, an open-drain output that is active low. FAULT falls while the
regulator is still in regulation: when the headroom VIN - VOUT drops below a threshold VL that
tracks the load current. VL grows with the load as the pass device's own drop does, so the
warning comes ahead of dropout at light load as at 50 mA. FAULT falls too when VOUT drops below
an undervoltage trip ({uv_trip} of 3.3 V over the corners, row uv_trip, run 1), as it does in
current limit or in a short. It falls as well when the die runs over its over-temperature trip,
and it fails safe: it falls when the reference or the bias current is lost. It is released, with
hysteresis, once the headroom is back and VOUT is within 3% of 3.3 V, and {release} after VIN
comes back from a dip into the flag's band (dip bench at tt, run 1), so one event gives one low
interval. Firmware that sees FAULT high may trust its supply as far as the {trust_rows} rows in
"What FAULT high stands for" below measure it ({trust_corners}; run 1), and no further.

The IP needs a reference and a bias current from the chip, and a pull-up on FAULT to the rail the
firmware reads it from (the pins below). It limits its output current, with a foldback at low
VOUT, and its FAULT logic is built from transistors, with no standard cells.
"""


def main(argv: list[str]) -> None:
    if len(argv) != 5:
        raise SheetError(__doc__)
    runs_dir, fh_dir, fh_cmd, rev_dir, rev_cmd = argv
    runs_dir = Path(runs_dir)
    reg = Run(runs_dir / "mobilerailguard", f"signoff run {CONFIG}", "report.json")
    # every drawn block's own sign-off, signoff/NAME.toml in build/signoff/NAME
    blocks = [(Run(runs_dir / cell, f"signoff run signoff/{cell}.toml", "report.json"),
               f"signoff/{cell}.toml", cell) for cell in drawn_cells(CONFIG)]
    fh = Run(Path(fh_dir), fh_cmd, "spec/values.csv")
    rev = Run(Path(rev_dir), rev_cmd, "spec/values.csv")

    readme = (ROOT / "README.md").read_text().splitlines()
    try:
        start = readme.index("| Pin | Direction | Description |")
    except ValueError:
        raise SheetError("README.md: no pins table") from None
    pins = []
    for line in readme[start:]:
        if not line.startswith("|"):
            break
        pins.append(line)

    rows, _ = rows_of(CONFIG)
    ABOUT.update({r["name"]: r["about"] for r in rows})
    table = spec_table([(reg, CONFIG, "regulator"), *blocks])
    reg_table = table_rows(reg.folder / "spec")
    values = values_of(reg)
    src = {name: source(next(r for r in rows if r["name"] == name), values.get(name, []), CONFIG)
           for name in ("regulation", "phase_margin", "startup", "current_limit", "lost_reference",
                        "dip_intervals", "ot_trip", "refsag")}
    fh_src, rev_src = run_source(fh, CONFIG, "fault_hold"), run_source(rev, CONFIG)
    th_date, th = threshold_curve()
    step_png, step, steps = load_step(reg, src["regulation"])
    loop_png, pms = loop_gain(reg, src["phase_margin"])
    up_png, up = power_up(reg, src["startup"])
    layouts = [(n, cell, layout_picture(cell)) for n, (_, _, cell) in enumerate(blocks, start=2)]
    cap = capacitor_note(values, reg)
    hold = faulthold_note(fh)
    fh_vin = ramps(pwl_points(fh.point(f"faulthold/{FAULTHOLD_POINTS[0]}"), "Vin"))
    ilim = ilimit_note(reg)
    rv = reverse_note(rev)
    lim_folder = reg.point("ilimit/tt")
    tt_limit = figure(post_figures(lim_folder), "ilim_ma", lim_folder)
    ot = ot_note(reg)
    release = release_note(reg)
    sag = refsag_note(reg)
    lost_folder = corner_points(reg, "lostref", "tt")[0]
    lost_vin = pwl_points(lost_folder, "Vin")[-1][1]
    lost_iload = deck_param(lost_folder, "iload")
    dip_folder = corner_points(reg, "dip", "tt")[0]
    dip_vin = deck_param(dip_folder, "vdd")
    th_run = f"`make threshold-curve`, {th_date}"
    trust = trust_note(values, reg_table, reg)
    model_src = "source: the model, model/ldo.va, at its defaults"

    out = ["<!-- Generated by `make datasheet` (tools/datasheet.py) from the runs named below; "
           "do not edit by hand. -->", "",
           "# mobilerailguard: 3.3 V, 50 mA regulator with a load-tracking dropout flag", "",
           "## Description", "",
           DESCRIPTION.format(uv_trip=range_text(values, "uv_trip", reg, "%"),
                              release=release_note(reg, where=False), trust_rows=len(TRUST_ROWS),
                              trust_corners=corners_of([r for row in TRUST_ROWS
                                                        for r in values.get(row, [])])),
           "`.subckt ldo VIN GND VOUT VREF IBIAS FAULT`", "",
           "## Pins", "", *pins, "",
           "## Runs", "",
           f"1. {reg.name}: the regulator's sign-off, verdict {verdict(reg)}.",
           *[f"{n}. {run.name}: the drawn {cell}'s own sign-off, verdict {verdict(run)}."
             for n, (run, _, cell) in enumerate(blocks, start=2)],
           f"{len(blocks) + 2}. {fh.name}: the faulthold application bench at the typical corner ({fh_src}).",
           f"{len(blocks) + 3}. {rev.name}: the reverse application bench at the typical corner ({rev_src}).",
           f"{len(blocks) + 4}. {th_run}: the threshold curve ({model_src}).", "",
           f"`make datasheet` makes runs {len(blocks) + 2} and {len(blocks) + 3} itself before it "
           "writes the sheet. The faulthold "
           "bench also has a row in the sign-off (fault_hold, run 1); the reverse bench has none.",
           "",
           "## Specification", "",
           "Every row of the sign-off, with its worst figure over the corners and the points of "
           "its bench. Source is the netlist that the figure was simulated on: the drawn blocks "
           "that the row's bench holds, from their extraction, and the other blocks from their "
           "schematics; the Run column names the run above. Status is the sign-off "
           "tool's own word, which says \"on the schematic\" while any block of a run is "
           "simulated from its schematic.", "",
           *table, "",
           "## What FAULT high stands for", "",
           "The rows of run 1 that see VOUT or FAULT where FAULT should say whether the rail is "
           "good, with the corners and mismatch samples that each ran. Row refsag looks for VOUT "
           "under 90% of 3.3 V, not for the 3% band. Where no row looks, FAULT high has not been "
           "measured to mean anything.", "",
           *trust, "",
           "## Typical curves", "",
           f"### Threshold curve (run {len(blocks) + 4}; {model_src})", "",
           f"![threshold curve]({THRESHOLD_PNG.name})", "",
           "The curve is the behavioural model at its typical-corner defaults, over load and "
           "temperature. The model is checked against the transistors only at 50 mA, at each "
           "corner's own process and temperature (row model_vl, run 1); its other points, and the "
           "temperatures between the corners', are the model's alone.", ""]
    top = max(r["iload_ma"] for r in th)
    out += [f"The curve's rows at {top:g} mA (run {len(blocks) + 4}; {model_src}):", "",
            "| temp (C) | load (mA) | VL (mV) | VH (mV) | dropout (mV) | status |",
            "|---|---|---|---|---|---|"]
    for r in th:
        if r["iload_ma"] == top:
            out.append(f"| {r['temp_c']:g} | {r['iload_ma']:g} | {fmt(r['vl_mv'], 4)} | "
                       f"{fmt(r['vh_mv'], 4)} | {fmt(r['dropout_mv'], 4)} | {r['status']} |")
    ot_trip, ot_hys = ot_defaults()
    out += ["", f"{len(th)} points in all; doc/threshold_curve.csv holds them. Above them in "
            "temperature the over-temperature trip takes over: in the model FAULT falls at "
            f"{fmt(ot_trip, 4)} C and is released at {fmt(ot_trip - ot_hys, 4)} C whatever the "
            "headroom (its ot_trip and ot_hys defaults, model/ldo.va; the sensor itself: "
            "application note \"Over-temperature\").", "",
            f"### Load step (run 1, regulation bench, tt; {src['regulation']})", "",
            f"![load step]({step_png})", "",
            f"Load steps {steps}. VOUT from {fmt(step['vout_min_v'], 4)} to "
            f"{fmt(step['vout_max_v'], 4)} V over the run (error {fmt(step['vout_error_pct'])} % "
            f"of 3.3 V); {fmt(step['vout_0ma_v'], 4)} V at 0 mA, {fmt(step['vout_50ma_v'], 4)} V "
            "at 50 mA.", "",
            f"### Loop gain (run 1, loop bench, tt; {src['phase_margin']})", "",
            f"![loop gain]({loop_png})", "",
            f"### Power-up (run 1, startup bench, tt; {src['startup']})", "",
            f"![power-up]({up_png})", "",
            f"VOUT enters the 3% band {fmt(up['t_band_us'], 4)} us after VIN starts to rise and "
            f"stays within {fmt(up['vout_error_pct'])} % from there; FAULT is released at "
            f"{fmt(up['t_release_us'], 4)} us; the peak input current is "
            f"{fmt(up['iin_peak_ma'], 4)} mA.", "",
            *[line for n, cell, png in layouts for line in
              (f"### {cell} layout (`make layout-png`, from the layout of run {n}; extracted and "
               "checked there)", "", f"![{cell} layout]({png})", "")],
            "## Application notes", "",
            "### Output capacitor", "",
            "Place the output capacitor of the pins table at VOUT, its ESR including the traces. "
            "The loops are signed off at both ends of the ESR's range; outside it their margins "
            "are not known. The loop bench takes the loop gain by double injection at the error "
            "amplifier's input at "
            f"{loads_of(values['phase_margin'])} mA of load (run 1, {src['phase_margin']}), worst "
            "over the corners and loads:", "",
            *cap, "",
            "### VIN below which FAULT can no longer be held low", "",
            "FAULT is driven from VIN, so it can hold its pin low only while VIN gives its "
            f"open-drain device gate drive. The faulthold bench takes VIN {fh_vin}, with FAULT's "
            f"pull-up on a rail of its own (run {len(blocks) + 2}, tt, {fh_src}):", "",
            "| load at 3.3 V | FAULT falls below 0.4 V at VIN | FAULT held below 0.4 V down to VIN |",
            "|---|---|---|"]
    for p in FAULTHOLD_POINTS:
        h = hold[p]
        out.append(f"| {deck_param(fh.point(f'faulthold/{p}'), 'iload') * 1e3:g} mA | "
                   f"{fmt(h['vin_fall_v'], 4)} V | {fmt(h['vin_release_v'], 4)} V |")
    vin_tt = deck_param(lim_folder, "vdd")
    vhold_tt = deck_param(lim_folder, "vhold")
    out += ["", "Over the corners (row fault_hold, run 1), FAULT is held down to VIN "
            f"{worst_text(values, 'fault_hold', reg, 'V', lowest=False)} at worst. Below that "
            "VIN, FAULT follows its pull-up: a system whose FAULT reader stays powered while VIN "
            "collapses must treat FAULT high with VIN under that level as a fault, or hold its "
            "own reset from a supervisor on the reader's rail.", "",
            "### Current limit and short circuit", "",
            f"The output current is limited to {fmt(tt_limit, 4)} mA at tt, VIN {vin_tt:g} V, VOUT "
            f"held at {vhold_tt:g} V; over the corners at least "
            f"{worst_text(values, 'current_limit', reg, 'mA', lowest=True)} (row current_limit, "
            f"run 1, {src['current_limit']}). At low VOUT a foldback lowers the limit: there the "
            "sense replica's drain can no longer follow VOUT, the pass device carries more than "
            "the replica reads, and without the foldback a short would draw more than the limit. "
            "The ilimit bench holds VOUT with a source (run 1, tt, "
            f"{src['current_limit']}; output current, mA); where VIN is no higher than the held "
            "VOUT the pass device has no headroom and carries next to nothing:", "",
            "| VIN | " + " | ".join(f"VOUT {float(vh):g} V" for vh in ILIMIT_VHOLD) + " |",
            "|---" * (len(ILIMIT_VHOLD) + 1) + "|"]
    for vdd in ILIMIT_VDD:
        out.append(f"| {vdd} V | " + " | ".join(fmt(ilim[(vdd, vh)]["ilim_ma"], 4)
                                              for vh in ILIMIT_VHOLD) + " |")
    out += ["", "The current drawn from VIN, which bounds the output current from above, is at most "
            f"{worst_text(values, 'current_max', reg, 'mA', lowest=False)} over the corners "
            "(row current_max), and the current-limit loop keeps a phase margin of at least "
            f"{worst_text(values, 'limit_margin', reg, 'deg', lowest=True)} (row limit_margin). "
            "A short held for long heats the pass device by VIN times the current above; the IP "
            "flags that heat (FAULT falls at the over-temperature trip, below) but does not shut "
            "itself down: the system must remove the load or the supply.", "",
            "### Over-temperature", "",
            "An on-chip sensor (a self-biased PTAT core against VREF) pulls FAULT low when the die "
            f"passes its rising trip, {ot['trip_tt']} at tt (run 1, otsense bench, "
            f"{src['ot_trip']}), and lets it go again {ot['hyst_tt']} lower. Over the corners the "
            f"trip lies between {worst_text(values, 'ot_trip', reg, 'C', lowest=True)} and "
            f"{worst_text(values, 'ot_trip', reg, 'C', lowest=False)} (row ot_trip), the "
            f"hysteresis is at least {worst_text(values, 'ot_hysteresis', reg, 'C', lowest=True)} "
            "(row ot_hysteresis). At 125 C OT reads "
            f"{worst_text(values, 'ot_clear_125', reg, '(1 = set)', lowest=False)} at worst over "
            f"the corners ({corners_of(values['ot_clear_125'])}; row ot_clear_125) and "
            f"{worst_text(values, 'ot_clear_125_mismatch', reg, '(1 = set)', lowest=False)} at "
            f"worst over {corners_of(values['ot_clear_125_mismatch'])} (row "
            "ot_clear_125_mismatch); FAULT falls within "
            f"{worst_text(values, 'ot_fault_delay', reg, 'us', lowest=False)} of OT (row "
            "ot_fault_delay). The sensor draws "
            f"{worst_text(values, 'ot_current', reg, 'uA', lowest=False)} (row ot_current). "
            "Its bench sets the die's temperature itself, so each corner's row is at that "
            "corner's process, supply and resistors.", "",
            "### A lost or sagging reference, a lost bias current", "",
            "FAULT fails safe. With VREF gone the regulator's output follows it down while the "
            "undervoltage comparator, which compares against the same reference, stays quiet; a "
            "check of VREF against a yardstick of its own (a branch of the over-temperature "
            "sensor's PTAT current through units of its resistor, plus an NMOS diode's VGS) pulls "
            "FAULT low, and so does the over-temperature sensor, whose PTAT voltage then stands "
            "above the missing reference. With IBIAS open the sensor, which runs from its own "
            "core, sees the bias current gone and pulls FAULT low. The lostref and lostbias "
            f"benches (VIN {lost_vin:g} V, {lost_iload * 1e3:g} mA resistive load) time FAULT "
            f"from the loss's start to its last moment above 0.4 V (run 1, {src['lost_reference']}): "
            f"{row_about('lost_reference')}, "
            f"{worst_text(values, 'lost_reference', reg, 'us', lowest=False)} at worst; "
            f"{row_about('lost_bias')}, "
            f"{worst_text(values, 'lost_bias', reg, 'us', lowest=False)} at worst. The refsag "
            f"bench lets VREF sag ({row_about('refsag')}; run 1, {sag['corners']}, "
            f"{src['refsag']}): FAULT falls with VREF at {sag['vref']} and VOUT at "
            f"{sag['vout']}, and row refsag reads "
            f"{worst_text(values, 'refsag', reg, 'us', lowest=False)} at worst. A reference that "
            "sags by less than the check needs is not caught: VOUT follows it down with UV and "
            "FAULT quiet. The IP has no second precise reference. VREF must be 1.2 V, where "
            "every row is measured: the reference check holds FAULT low below a VREF of "
            f"{sag['vref']} at the corners above (the refsag bench), and nearer 1.2 V where slow "
            "transistors meet low-resistance poly and at the fs corner (fast NMOS, slow PMOS), "
            "which the sign-off does not run; there a VREF slightly under 1.2 V holds FAULT low "
            "with VOUT in regulation.", "",
            "### One flag per event", "",
            f"FAULT is released {release} after VIN comes back from a dip (dip bench at tt, run "
            f"1, {src['dip_intervals']}), longer than the loop takes to pull VOUT back after a "
            "fast VIN step, so a dip of VIN into the flag's band gives one low interval, not two. "
            f"The dip bench drops VIN from {dip_vin:g} V to "
            + " and ".join(sorted({p.split('=')[1] for r in values.get('dip_intervals', [])
                                   for p in r['where'].split() if p.startswith('vdip=')}))
            + f" V for {deck_param(dip_folder, 'thold') * 1e6:g} us at "
            + " and ".join(f"{x * 1e3:g}" for x in sorted({float(p.split('=')[1])
                           for r in values.get('dip_intervals', []) for p in r['where'].split()
                           if p.startswith('iload=')}))
            + " mA (run 1): at most "
            f"{worst_text(values, 'dip_intervals', reg, 'interval', lowest=False)} "
            "(row dip_intervals), and VOUT within "
            f"{worst_text(values, 'dip_recovery', reg, '%', lowest=False)} of 3.3 V after the "
            "release (row dip_recovery).", "",
            "### The behavioural model", "",
            "model/ldo.va models the flag's static thresholds: VL, VH and the dropout against load "
            "and temperature (row model_vl), the undervoltage trip and the over-temperature trip. "
            "Its loop (gain, pole, slew) is fixed in the model, not taken from the cells, and its "
            "current limit, undervoltage offset and quiescent current are the typical corner's "
            "(model/ldo.va names the run of each): it is not a model of regulation, load steps "
            "or stability, nor of a lost reference or bias: use the transistor netlists for "
            "those.", "",
            "### Reverse current from VOUT to VIN", "",
            "The pass device is a PMOS whose body sits at VIN. When VOUT is above VIN its drain "
            "junction to the body is forward biased, and its channel conducts backwards as well: "
            f"with VIN open, VIN sits {fmt((rv['vhold_v'] - rv['vin_open_v']) * 1e3)} mV under VOUT, "
            "far less than a junction's forward drop. The reverse bench holds VOUT at "
            f"{rv['vhold_v']:g} V (run {len(blocks) + 3}, tt, {rev_src}):", "",
            "| VIN | current drawn from VOUT | VIN's level |", "|---|---|---|",
            f"| open ({fmt(rv['rsrc_open'])} ohm to 0 V), with {fmt(rv['cvin'] * 1e6)} uF and "
            f"{fmt(rv['rvin'] * 1e-3)} kohm on it | {fmt(rv['irev_open_ma'], 4)} mA | "
            f"{fmt(rv['vin_open_v'], 4)} V |",
            f"| 0 V through {fmt(rv['rsrc_short'])} ohm | {fmt(rv['irev_short_ma'] * 1e-3, 4)} A | "
            f"{fmt(rv['vin_short_v'], 4)} V |",
            "", "With VIN open, VOUT powers VIN's own load and the IP; with VIN pulled to 0 V the "
            f"reverse current is set only by the path's resistance, {rv['irev_short_ma'] / tt_limit:.0f} "
            "times the current limit at tt, with nothing in the IP to stop it. Where VOUT can sit "
            "above VIN (a second supply or a backup cell on the 3.3 V rail, a large capacitor on "
            "VOUT when VIN is shorted), add a series Schottky diode in VIN or a reverse-blocking "
            "switch (back-to-back PMOS with a comparator), and count its drop into the headroom "
            "at the lowest VIN.", ""]
    for png in (step_png, loop_png, up_png):
        (STAGE / png).replace(DOC / png)
    (DOC / "datasheet.md").write_text("\n".join(out))
    print(f"wrote {DOC / 'datasheet.md'} and {step_png}, {loop_png}, {up_png}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SheetError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
