"""Writes the README's results table from the sign-off runs' spec/table.md and spec/values.csv.

    python3 tools/results_table.py RUN "RUN's command" CHAR "CHAR's command" DET "DET's command"

RUN is the regulator's `signoff run` folder (build/signoff/mobilerailguard): the worst over the
corners. CHAR is the folder of the typical characterisation (`make characterise`): the figure at
tt, which it also gives for rows that the sign-off runs at other corners only (dropout). A row with
no tt figure there (the mismatch rows) takes RUN's tt samples. DET is the drawn detector's own
`signoff run` folder (build/signoff/dropout_detector), whose one row ends the table. Rows are the
locked ones, then the project's own, in their files' order. Each row names the netlists that its
run simulated: a block with a layout key in its configuration from its extraction, every other
block from its schematic. The table sits in README.md between the two marker lines below and is
replaced there; the runs' names are given by the caller, since only the caller knows which
commands made the folders.
"""
import csv
import datetime
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- results table: written by tools/results_table.py; do not edit by hand -->"
END = "<!-- end of results table -->"


def tt_values(spec: Path) -> dict[str, list[float]]:
    out: dict[str, list[float]] = {}
    with open(spec / "values.csv") as fh:
        for rec in csv.DictReader(fh):
            if rec["where"].split()[0] == "tt":
                out.setdefault(rec["row"], []).append(float(rec["value"]))
    return out


def rows_of(config: str) -> tuple[list[dict], str]:
    """The [[spec]] rows of a configuration and its included limits file, and the netlists its
    runs simulate, in words."""
    with open(ROOT / config, "rb") as fh:
        cfg = tomllib.load(fh)
    with open(ROOT / cfg["include"], "rb") as fh:
        limits = tomllib.load(fh)
    drawn = [c["name"] for c in cfg.get("cell", []) if c.get("layout")]
    cells = cfg.get("library", {}).get("cells", [])
    if drawn and set(cells) <= set(drawn):
        netlists = "extracted"
    elif drawn:
        netlists = f"{', '.join(drawn)} extracted, other blocks schematic"
    else:
        netlists = "schematic"
    return limits.get("spec", []) + cfg.get("spec", []), netlists


def table_rows(spec: Path) -> dict[str, list[str]]:
    out = {}
    for line in (spec / "table.md").read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{spec / 'table.md'}: unparsed line: {line}")
        out[cells[0]] = cells
    return out


def lines_for(rows: list[dict], netlists: str, spec: Path, char_tt: dict, run_tt: dict) -> list[str]:
    table = table_rows(spec)
    out = []
    for row in rows:
        about, unit = row["about"], row.get("unit", "")
        if about not in table:
            raise SystemExit(f"row {row['name']} ({about}) is not in {spec / 'table.md'}")
        _, limit, worst, _, where, _, _, status = table[about]
        tt, mark = char_tt.get(row["name"], []), ""
        if not tt and run_tt.get(row["name"]):
            tt, mark = run_tt[row["name"]], " *"
        at_tt = (f"{min(tt):.4g}" if len(tt) == 1 else f"{min(tt):.4g} to {max(tt):.4g}") if tt else "none"
        at_tt += mark
        worst_txt = f"{worst} ({where})" if worst else "none"
        out.append(f"| {row['name']}: {about} | {limit} {unit} | {at_tt} {unit if tt else ''} | "
                   f"{worst_txt} {unit if worst else ''} | {netlists if worst else 'none'} | "
                   f"{status} |".replace("  ", " "))
    return out


def dated(folder: Path, name: str) -> str:
    """A run's name with the date of its values file."""
    stamp = (folder / "spec" / "values.csv").stat().st_mtime
    return f"{name}, {datetime.date.fromtimestamp(stamp).isoformat()}"


def main(run: Path, run_name: str, char: Path, char_name: str, det: Path, det_name: str) -> None:
    run_name, char_name, det_name = dated(run, run_name), dated(char, char_name), dated(det, det_name)
    rows, netlists = rows_of("signoff/mobilerailguard.toml")
    det_rows, det_netlists = rows_of("signoff/dropout_detector.toml")
    out = [f"At tt: `{char_name}`, but for rows marked *, whose tt figures are the tt samples of the",
           f"sign-off run. Worst over the corners and status: `{run_name}`; the last row: `{det_name}`.",
           "Status is signoff's own word, which says \"on the schematic\" while any block of a run is",
           "simulated from its schematic; the netlist column says which block is extracted.", "",
           "| row | limit | at tt | worst over the corners (where) | netlist | status |",
           "|---|---|---|---|---|---|"]
    out += lines_for(rows, netlists, run / "spec", tt_values(char / "spec"), tt_values(run / "spec"))
    det_tt = tt_values(det / "spec")
    out += lines_for(det_rows, det_netlists, det / "spec", det_tt, det_tt)
    readme = ROOT / "README.md"
    text = readme.read_text()
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + "\n".join(out) + "\n" + END + tail)


if __name__ == "__main__":
    if len(sys.argv) != 7:
        raise SystemExit(__doc__)
    main(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]), sys.argv[4], Path(sys.argv[5]), sys.argv[6])
