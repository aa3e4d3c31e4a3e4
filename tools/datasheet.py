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

from measure.common import MeasureError, load_raw  # noqa: E402
from results_table import rows_of, table_rows  # noqa: E402
from threshold_curve import ot_defaults  # noqa: E402

DOC = ROOT / "doc"
CONFIG = "signoff/mobilerailguard.toml"
DET_CONFIG = "signoff/dropout_detector.toml"
THRESHOLD_CSV = DOC / "threshold_curve.csv"
THRESHOLD_PNG = DOC / "threshold_curve.png"
THRESHOLD_COLUMNS = ["temp_c", "iload_ma", "vl_mv", "vh_mv", "dropout_mv", "status"]
LAYOUT_PNG = DOC / "dropout_detector_layout.png"
STAGE = ROOT / "build" / "datasheet"

# The typical curves: the run folders (points at tt) of the regulator's sign-off that they show.
# The load step at the larger ESR, whose step in VOUT is the larger one.
LOAD_STEP = "regulation/tt_esr_0.1_vdd_5.5"
LOOP = ["loop/tt_esr_0.01_iload_0.0001", "loop/tt_esr_0.1_iload_0.0001",
        "loop/tt_esr_0.01_iload_0.05", "loop/tt_esr_0.1_iload_0.05"]
POWER_UP = "startup/tt_iload_0.05_trise_0.0001"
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
    deck = folder / "run.sp"
    if not deck.is_file():
        raise SheetError(f"{deck}: no such file")
    found = []
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            for tok in line.split()[1:]:
                key, sep, val = tok.partition("=")
                if sep and key.lower() == name:
                    found.append(val)
    if not found:
        raise SheetError(f"{deck}: no parameter {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SheetError(f"{deck}: parameter {name} is not a number: {found[-1]}") from None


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
    return [c["name"] for c in cfg.get("cell", []) if c.get("layout")]


def source(row: dict, recs: list[dict], drawn: list[str]) -> str:
    """Model, schematic or extracted layout, from the values file's netlist column."""
    if row["figure"].startswith("model."):
        return "model against the transistors"
    kinds = sorted({r["netlist"] for r in recs})
    words = []
    for kind in kinds:
        if kind == "layout":
            words.append("extracted layout")
        elif kind == "schematic" and drawn:
            words.append(f"schematic, {', '.join(drawn)} from its extracted layout")
        else:
            words.append(kind)
    return "; ".join(words) if words else "none"


def spec_table(runs: list[tuple[Run, str, str]]) -> list[str]:
    out = ["| Row | Limit | Worst over corners and points | Where | Source | Status | Run |",
           "|---|---|---|---|---|---|---|"]
    for n, (run, config, _) in enumerate(runs, start=1):
        rows, _ = rows_of(config)
        table = table_rows(run.folder / "spec")
        values = values_of(run)
        drawn = drawn_cells(config)
        for row in rows:
            if row["about"] not in table:
                raise SheetError(f"row {row['name']} is not in {run.folder / 'spec' / 'table.md'}: "
                                 f"the run is older than {config}; run `{run.command}` again")
            _, limit, worst, unit, where, _, _, status = table[row["about"]]
            recs = values.get(row["name"], [])
            worst_txt = f"{worst} {unit}".strip() if worst else "none"
            src = source(row, recs, drawn) if (recs or row["figure"].startswith("model.")) else "none"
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


def save(plt, fig, name: str) -> str:
    """Figures are staged in build/datasheet and moved to doc/ only once the whole sheet is made."""
    fig.tight_layout()
    STAGE.mkdir(parents=True, exist_ok=True)
    path = STAGE / name
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    size = path.stat().st_size
    if size > 100_000:
        raise SheetError(f"{path}: {size} bytes, over the 100 kB a sheet's figure may take")
    return name


def load_step(run: Run) -> tuple[str, dict]:
    folder = run.point(LOAD_STEP)
    d = raw(folder, "regulation.raw", ["time", "v(vout)"])
    t, v = np.real(d["time"]) * 1e6, np.real(d["v(vout)"])
    keep = (t >= 1250) & (t <= 1600)
    if not keep.any():
        raise SheetError(f"{folder}: the run holds no points from 1250 to 1600 us")
    plt, fig, (ax,) = new_figure(height=3.6)
    ax.plot(t[keep], (v[keep] - 3.3) * 1e3, lw=1)
    ax.axhline(0, color="0.6", lw=0.5)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("VOUT - 3.3 V (mV)")
    ax.set_title("Load step 1 to 50 mA at 1300 us and back at 1500 us, 1 us edges (tt, VIN "
                 f"{deck_param(folder, 'vdd'):g} V, ESR {deck_param(folder, 'esr') * 1e3:g} mohm)",
                 fontsize=9)
    ax.grid(True, lw=0.3)
    return save(plt, fig, "ds_load_step.png"), post_figures(folder)


def loop_gain(run: Run) -> tuple[str, dict]:
    plt, fig, (ax_m, ax_p) = new_figure(rows=2, height=5.6)
    pms = {}
    for rel in LOOP:
        folder = run.point(rel)
        d = raw(folder, "loop_ac.raw", ["frequency", "v(fbd)", "v(fba)"])
        f = np.real(d["frequency"])
        tl = -d["v(fbd)"] / d["v(fba)"]
        esr = rel.split("esr_")[1].split("_")[0]
        iload = float(rel.split("iload_")[1]) * 1e3
        pm = figure(post_figures(folder), "pm_deg", folder)
        pms[rel] = pm
        label = f"{iload:g} mA, ESR {float(esr) * 1e3:g} mohm: PM {pm:.1f} deg"
        ax_m.semilogx(f, 20 * np.log10(np.abs(tl)), lw=1, label=label)
        phase = np.degrees(np.unwrap(np.angle(tl)))
        phase -= 360 * np.round(phase[0] / 360)
        ax_p.semilogx(f, phase, lw=1)
    ax_m.axhline(0, color="0.6", lw=0.5)
    ax_p.axhline(-180, color="0.6", lw=0.5)
    ax_m.set_ylabel("|T| (dB)")
    ax_p.set_ylabel("phase of T (deg)")
    ax_p.set_xlabel("frequency (Hz)")
    ax_m.set_title(f"Loop gain T, tt, VIN {deck_param(folder, 'vdd'):g} V", fontsize=9)
    ax_m.legend(fontsize=7)
    for ax in (ax_m, ax_p):
        ax.grid(True, which="both", lw=0.3)
    return save(plt, fig, "ds_loop_gain.png"), pms


def power_up(run: Run) -> tuple[str, dict]:
    folder = run.point(POWER_UP)
    d = raw(folder, "startup.raw", ["time", "v(vout)", "v(fault)", "i(vin)"])
    t = np.real(d["time"]) * 1e6
    keep = t <= 200
    plt, fig, (ax_v, ax_i) = new_figure(rows=2, height=5.0)
    ax_v.plot(t[keep], np.real(d["v(vout)"])[keep], lw=1, label="VOUT")
    ax_v.plot(t[keep], np.real(d["v(fault)"])[keep], lw=1, label="FAULT (100 kohm to 3.3 V)")
    ax_v.set_ylabel("V")
    ax_v.legend(fontsize=7)
    ax_v.set_title(f"Power-up: VIN 0 to {deck_param(folder, 'vdd'):g} V in "
                   f"{deck_param(folder, 'trise') * 1e6:g} us, "
                   f"{deck_param(folder, 'iload') * 1e3:g} mA resistive load, tt", fontsize=9)
    # ngspice's source current flows into the + node: the supply's draw is -i(vin)
    ax_i.plot(t[keep], -np.real(d["i(vin)"])[keep] * 1e3, lw=1, color="C2")
    ax_i.set_ylabel("input current (mA)")
    ax_i.set_xlabel("time (us)")
    for ax in (ax_v, ax_i):
        ax.grid(True, lw=0.3)
    return save(plt, fig, "ds_power_up.png"), post_figures(folder)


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


def layout_picture() -> str:
    if not LAYOUT_PNG.is_file():
        raise SheetError(f"{LAYOUT_PNG}: no such file: run `make layout-png` first")
    return LAYOUT_PNG.name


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
    return out


def ot_note(run: Run) -> dict[str, str]:
    """The over-temperature trip and hysteresis at tt, from the otsense bench's run."""
    folder = run.point("otsense/tt")
    figs = post_figures(folder)
    return {"trip_tt": f"{fmt(figure(figs, 'trip_c', folder), 4)} C",
            "hyst_tt": f"{fmt(figure(figs, 'hyst_c', folder), 3)} C"}


def worst_text(values: dict, row: str, run: Run, unit: str, lowest: bool) -> str:
    recs = values.get(row)
    if not recs:
        raise SheetError(f"{run.folder}: no values of row {row}")
    r = (min if lowest else max)(recs, key=lambda x: x["value"])
    return f"{fmt(r['value'], 4)} {unit} ({r['where']})"


# ---------------------------------------------------------------------------------------------
# the sheet

DESCRIPTION = """\
mobilerailguard is a linear regulator IP for the SKY130 process, built from its 5 V devices only.
It turns a USB or battery rail of 3.0 to 5.5 V into 3.3 V for loads up to 50 mA, over -40 to
125 C, with a 1 uF ceramic capacitor on its output. It is meant for microcontroller systems on a
chip that take their supply straight from a USB port or a lithium cell and need to know, before
their own supply goes, that the input is about to run out.

Its point is the FAULT flag, an open-drain output that is active low. FAULT falls while the
regulator is still in regulation: when the headroom VIN - VOUT drops below a threshold VL that
tracks the load current. VL grows with the load as the pass device's own drop does, so the
warning comes ahead of dropout at light load as at 50 mA. FAULT falls too when VOUT drops below
an undervoltage trip (92 to 96.5% of 3.3 V), as it does in current limit or in a short. It falls
as well when the die runs over its over-temperature trip, and it fails safe: it falls when the
1.2 V reference or the bias current is lost. It is released, with hysteresis, once the headroom is
back and VOUT is within 3% of 3.3 V, and about 11 us after the last cause clears, so one event
gives one low interval and firmware that sees FAULT high may trust its supply.

The IP needs a 1.2 V reference and a 5 uA bias current from the chip, and a 100 kohm pull-up on
FAULT to the rail the firmware reads it from. It limits its output current with a foldback below
about 1.1 V of VOUT, and its FAULT logic is built from transistors, with no standard cells.
"""


def main(argv: list[str]) -> None:
    if len(argv) != 5:
        raise SheetError(__doc__)
    runs_dir, fh_dir, fh_cmd, rev_dir, rev_cmd = argv
    runs_dir = Path(runs_dir)
    reg = Run(runs_dir / "mobilerailguard", f"signoff run {CONFIG}", "report.json")
    det = Run(runs_dir / "dropout_detector", f"signoff run {DET_CONFIG}", "report.json")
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

    table = spec_table([(reg, CONFIG, "regulator"), (det, DET_CONFIG, "detector")])
    values = values_of(reg)
    th_date, th = threshold_curve()
    step_png, step = load_step(reg)
    loop_png, pms = loop_gain(reg)
    up_png, up = power_up(reg)
    layout_png = layout_picture()
    cap = capacitor_note(values, reg)
    hold = faulthold_note(fh)
    ilim = ilimit_note(reg)
    rv = reverse_note(rev)
    tt_limit = figure(post_figures(reg.point("ilimit/tt")), "ilim_ma", reg.point("ilimit/tt"))
    ot = ot_note(reg)
    th_run = f"`make threshold-curve`, {th_date}"

    out = ["<!-- Generated by `make datasheet` (tools/datasheet.py) from the runs named below; "
           "do not edit by hand. -->", "",
           "# mobilerailguard: 3.3 V, 50 mA regulator with a load-tracking dropout flag", "",
           "## Description", "", DESCRIPTION, "`.subckt ldo VIN GND VOUT VREF IBIAS FAULT`", "",
           "## Pins", "", *pins, "",
           "## Runs", "",
           f"1. {reg.name}: the regulator's sign-off, verdict {verdict(reg)}.",
           f"2. {det.name}: the drawn dropout detector's own sign-off, verdict {verdict(det)}.",
           f"3. {fh.name}: the faulthold application bench at the typical corner.",
           f"4. {rev.name}: the reverse application bench at the typical corner.",
           f"5. {th_run}: the threshold curve.", "",
           "`make datasheet` makes runs 3 and 4 itself before it writes the sheet. The faulthold "
           "bench also has a row in the sign-off (fault_hold, run 1); the reverse bench has none.",
           "",
           "## Specification", "",
           "Every row of the sign-off, with its worst figure over the corners (tt, ss and ff, hot "
           "and cold) and the points of its bench. Source is the netlist that the figure was "
           "simulated on, as the run's values file records it; the Run column names the run "
           "above. Status is the sign-off tool's own word, which says \"on the schematic\" while "
           "any block of a run is simulated from its schematic.", "",
           *table, "",
           "## Typical curves", "",
           f"### Threshold curve (run 5)", "",
           f"![threshold curve]({THRESHOLD_PNG.name})", "",
           "The curve is the behavioural model at its typical-corner defaults, over load and "
           "temperature. The model is checked against the transistors only at 50 mA, at each "
           "corner's own process and temperature (row model_vl, run 1); its other points, and the "
           "temperatures between the corners', are the model's alone.", ""]
    out += ["| temp (C) | load (mA) | VL (mV) | VH (mV) | dropout (mV) | status |",
            "|---|---|---|---|---|---|"]
    top = max(r["iload_ma"] for r in th)
    for r in th:
        if r["iload_ma"] == top:
            out.append(f"| {r['temp_c']:g} | {r['iload_ma']:g} | {fmt(r['vl_mv'], 4)} | "
                       f"{fmt(r['vh_mv'], 4)} | {fmt(r['dropout_mv'], 4)} | {r['status']} |")
    ot_trip, ot_hys = ot_defaults()
    out += ["", f"The rows at {top:g} mA of the curve's {len(th)} points; doc/threshold_curve.csv "
            "holds them all. Above them in temperature the over-temperature trip takes over: in "
            f"the model FAULT falls at {fmt(ot_trip, 4)} C and is released at "
            f"{fmt(ot_trip - ot_hys, 4)} C whatever the headroom (its ot_trip and ot_hys, the "
            "otsense bench's figures at tt; application note \"Over-temperature\").", "",
            "### Load step (run 1, regulation bench, tt)", "",
            f"![load step]({step_png})", "",
            f"VOUT from {fmt(step['vout_min_v'], 4)} to {fmt(step['vout_max_v'], 4)} V over the run "
            f"(error {fmt(step['vout_error_pct'])} % of 3.3 V); "
            f"{fmt(step['vout_0ma_v'], 4)} V at 0 mA, {fmt(step['vout_50ma_v'], 4)} V at 50 mA.", "",
            "### Loop gain (run 1, loop bench, tt)", "",
            f"![loop gain]({loop_png})", "",
            "### Power-up (run 1, startup bench, tt)", "",
            f"![power-up]({up_png})", "",
            f"VOUT enters the 3% band {fmt(up['t_band_us'], 4)} us after VIN starts to rise and "
            f"stays within {fmt(up['vout_error_pct'])} % from there; FAULT is released at "
            f"{fmt(up['t_release_us'], 4)} us; the peak input current is "
            f"{fmt(up['iin_peak_ma'], 4)} mA.", "",
            "### Dropout detector layout (`make layout-png`, from the layout of run 2)", "",
            f"![dropout detector layout]({layout_png})", "",
            "## Application notes", "",
            "### Output capacitor", "",
            "Place 1 uF of ceramic capacitance at VOUT with an ESR of 10 to 100 mohm, including "
            "the traces. The loops are signed off at both ends of that range; outside it their "
            "margins are not known. The loop bench breaks the feedback at the error "
            f"amplifier's input at {loads_of(values['phase_margin'])} mA of load (run 1), worst "
            "over the corners and loads:", "",
            *cap, "",
            "### VIN below which FAULT can no longer be held low", "",
            "FAULT is driven from VIN, so it can hold its pin low only while VIN gives its "
            "open-drain device gate drive. The faulthold bench lets VIN fall from 5 V to 0 V, at "
            "0.1 V/ms below 3.0 V, with FAULT's 100 kohm pull-up on a separate 3.3 V rail (run 3, "
            "tt):", "",
            "| load at 3.3 V | FAULT falls below 0.4 V at VIN | FAULT held below 0.4 V down to VIN |",
            "|---|---|---|"]
    for p in FAULTHOLD_POINTS:
        h = hold[p]
        out.append(f"| {float(p.split('_')[-1]) * 1e3:g} mA | {fmt(h['vin_fall_v'], 4)} V | "
                   f"{fmt(h['vin_release_v'], 4)} V |")
    out += ["", "Over the corners (row fault_hold, run 1), FAULT is held down to VIN "
            f"{worst_text(values, 'fault_hold', reg, 'V', lowest=False)} at worst. Below that "
            "VIN, FAULT follows its pull-up: a system whose FAULT reader stays powered while VIN "
            "collapses must treat FAULT high with VIN under that level as a fault, or hold its "
            "own reset from a supervisor on the reader's rail.", "",
            "### Current limit and short circuit", "",
            f"The output current is limited to {fmt(tt_limit, 4)} mA at tt, VIN 5.0 V, VOUT "
            f"held at 3.0 V; over the corners at least "
            f"{worst_text(values, 'current_limit', reg, 'mA', lowest=True)}. Below a VOUT of about "
            "1.1 V a foldback lowers the limit: there the sense replica's drain can no longer "
            "follow VOUT, the pass device carries more than the replica reads, and without the "
            "foldback a short would draw more than the limit. The ilimit bench holds VOUT with a "
            "source (run 1, tt; output current, mA); where VIN is no higher than the held VOUT the "
            "pass device has no headroom and carries next to nothing:", "",
            "| VIN | VOUT 3.0 V | VOUT 1.5 V | VOUT 0 V |", "|---|---|---|---|"]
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
            f"passes its rising trip, {ot['trip_tt']} at tt (run 1, otsense bench), and lets it go "
            f"again {ot['hyst_tt']} lower. Over the corners the trip lies between "
            f"{worst_text(values, 'ot_trip', reg, 'C', lowest=True)} and "
            f"{worst_text(values, 'ot_trip', reg, 'C', lowest=False)} (row ot_trip), the "
            f"hysteresis is at least {worst_text(values, 'ot_hysteresis', reg, 'C', lowest=True)} "
            "(row ot_hysteresis); the sensor never trips at 125 C at the corners or over 30 "
            "mismatch samples (rows ot_clear_125 and ot_clear_125_mismatch), and FAULT falls within "
            f"{worst_text(values, 'ot_fault_delay', reg, 'us', lowest=False)} of OT (row "
            "ot_fault_delay). The sensor draws "
            f"{worst_text(values, 'ot_current', reg, 'uA', lowest=False)} at tt (row ot_current). "
            "Its bench sets the die's temperature itself, so each corner's row is at that "
            "corner's process, supply and resistors.", "",
            "### A lost reference or bias current", "",
            "FAULT fails safe. With VREF gone the regulator's output follows it down while the "
            "undervoltage comparator, which compares against the same reference, stays quiet; a "
            "check of VREF against the bias diode's own VGS (it trips with VREF under 0.95 to "
            "1.13 V over the corners) pulls FAULT low, and so does the over-temperature sensor, "
            "whose PTAT voltage then stands above the missing reference. With IBIAS open "
            "the sensor, which runs from its own core, sees the bias current gone and pulls FAULT "
            "low. The lostref and lostbias benches (VIN 5 V, 10 mA resistive load) time FAULT "
            "from the loss's start to its last moment above 0.4 V (run 1): VREF falling to 0 V or "
            f"sagging to 0.9 V in 10 us, {worst_text(values, 'lost_reference', reg, 'us', lowest=False)} "
            f"at worst; IBIAS opened in 10 us, {worst_text(values, 'lost_bias', reg, 'us', lowest=False)} "
            "at worst. A reference that sags by less than that check needs is not caught: VREF "
            "between the check's trip and 1.13 V holds VOUT under the undervoltage trip with UV "
            "quiet (VOUT 2.6 to 3.1 V at ff_hot; next to nothing at ss_cold, where the check "
            "trips at 1.13 V). The IP has no second precise reference.", "",
            "### One flag per event", "",
            "FAULT is released about 11 us after DO, UV and OT have all cleared, longer than the "
            "loop takes to pull VOUT back after a fast VIN step, so a dip of VIN into the flag's "
            "band gives one low interval, not two. The dip bench drops VIN from 5.0 V to 3.2 and "
            "3.35 V in 1 us for 200 us at 10 and 50 mA (run 1): at most "
            f"{worst_text(values, 'dip_intervals', reg, 'interval', lowest=False)} "
            "(row dip_intervals), and VOUT within "
            f"{worst_text(values, 'dip_recovery', reg, '%', lowest=False)} of 3.3 V after the "
            "release (row dip_recovery).", "",
            "### The behavioural model", "",
            "model/ldo.va models the flag's static thresholds: VL, VH and the dropout against load "
            "and temperature (row model_vl), the undervoltage trip and the over-temperature trip. "
            "Its loop (gain, pole, slew) is set by hand and its current limit, undervoltage offset "
            "and quiescent current are the typical corner's: it is not a model of regulation, "
            "load steps or stability, nor of a lost reference or bias: use the transistor "
            "netlists for those.", "",
            "### Reverse current from VOUT to VIN", "",
            "The pass device is a PMOS whose body sits at VIN. When VOUT is above VIN its drain "
            "junction to the body is forward biased, and its channel conducts backwards as well: "
            f"with VIN open, VIN sits {fmt((rv['vhold_v'] - rv['vin_open_v']) * 1e3)} mV under VOUT, "
            "far less than a junction's forward drop. The reverse bench holds VOUT at "
            f"{rv['vhold_v']:g} V (run 4, tt):", "",
            "| VIN | current drawn from VOUT | VIN's level |", "|---|---|---|",
            f"| open, with 1 uF and 10 kohm on it | {fmt(rv['irev_open_ma'], 4)} mA | "
            f"{fmt(rv['vin_open_v'], 4)} V |",
            f"| 0 V through 1 ohm | {fmt(rv['irev_short_ma'] * 1e-3, 4)} A | {fmt(rv['vin_short_v'], 4)} V |",
            "", "With VIN open, VOUT powers VIN's own load and the IP; with VIN pulled to 0 V the "
            f"reverse current is set only by the path's resistance, {rv['irev_short_ma'] / tt_limit:.0f} "
            "times the current limit, with nothing in the IP to stop it. Where VOUT can sit above VIN (a second supply or "
            "a backup cell on the 3.3 V rail, a large capacitor on VOUT when VIN is shorted), add "
            "a series Schottky diode in VIN or a reverse-blocking switch (back-to-back PMOS with "
            "a comparator), and count its drop into the headroom at the lowest VIN.", ""]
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
