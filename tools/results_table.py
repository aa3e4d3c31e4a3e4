"""The writer of the README's results table, from the sign-off runs' spec/table.md and values.csv.

    python3 tools/results_table.py RUN "RUN's command" CHAR "CHAR's command" DET "DET's command"
"""
import csv
import datetime
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# The table sits in README.md between these two marker lines and is replaced there.
BEGIN = "<!-- results table: written by tools/results_table.py; do not edit by hand -->"
END = "<!-- end of results table -->"


def tt_values(spec: Path) -> dict[str, list[float]]:
    """A run's figures at tt, row by row (the mismatch rows' tt samples among them)."""
    out: dict[str, list[float]] = {}
    with open(spec / "values.csv") as fh:
        for rec in csv.DictReader(fh):
            if rec["where"].split()[0] == "tt":
                out.setdefault(rec["row"], []).append(float(rec["value"]))
    return out


def rows_of(config: str) -> tuple[list[dict], str]:
    """The [[spec]] rows of a configuration and its included limits file (the locked ones, then
    the project's own, in their files' order), and the netlists its runs simulate, in words: a
    block with a layout key in the configuration from its extraction, every other block from its
    schematic."""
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
    """A run's spec/table.md, its cells by the row's text."""
    out = {}
    for line in (spec / "table.md").read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{spec / 'table.md'}: unparsed line: {line}")
        out[cells[0]] = cells
    return out


def netlist_of(row: dict, netlists: str) -> str:
    """The netlist column: a model row compares the Verilog-A model with the transistors."""
    if row.get("figure", "").startswith("model."):
        return f"model/ldo.va (Verilog-A model) against the transistors ({netlists})"
    return netlists


def lines_for(rows: list[dict], netlists: str, spec: Path, char_tt: dict, run_tt: dict) -> list[str]:
    """One table line a row: the figure at tt from CHAR (the typical characterisation, which also
    gives rows that the sign-off runs at other corners only, as dropout) or, where CHAR has none
    (the mismatch rows), RUN's tt samples, marked *; the worst over the corners and the status
    from RUN."""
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
                   f"{worst_txt} {unit if worst else ''} | {netlist_of(row, netlists) if worst else 'none'} | "
                   f"{status} |".replace("  ", " "))
    return out


def dated(folder: Path, name: str) -> str:
    """A run's name with the date of its values file."""
    stamp = (folder / "spec" / "values.csv").stat().st_mtime
    return f"{name}, {datetime.date.fromtimestamp(stamp).isoformat()}"


def main(run: Path, run_name: str, char: Path, char_name: str, det: Path, det_name: str) -> None:
    """RUN is the regulator's `signoff run` folder (build/signoff/mobilerailguard), CHAR the folder
    of `make characterise`, DET the drawn detector's own `signoff run` folder, whose one row ends
    the table. The runs' names come from the caller, since only it knows which commands made the
    folders."""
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
