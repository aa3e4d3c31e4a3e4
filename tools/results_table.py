"""Writes the README's results table from a sign-off run's spec/table.md and spec/values.csv.

    python3 tools/results_table.py RUN "RUN's command" CHAR "CHAR's command"

RUN is a `signoff run` folder (build/signoff/mobilerailguard): the worst over the corners. CHAR is the
folder of the typical characterisation (`make characterise`): the figure at tt, which it also gives
for rows that the sign-off runs at other corners only (dropout). A row with no tt figure there (the
mismatch row) takes RUN's tt samples. The table sits in README.md between the two marker lines
below, and is replaced there; the runs' names are given by the caller, since only the caller knows
which commands made the folders.
"""
import csv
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


def main(run: Path, run_name: str, char: Path, char_name: str) -> None:
    spec = run / "spec"
    with open(ROOT / "signoff" / "mobilerailguard.limits.toml", "rb") as fh:
        rows = tomllib.load(fh)["spec"]
    table = {}
    for line in (spec / "table.md").read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            table[cells[0]] = cells
    run_tt, char_tt = tt_values(spec), tt_values(char / "spec")
    out = [f"At tt: `{char_name}`, but for rows marked *, whose tt figures are the tt samples of the",
           f"sign-off run. Worst over the corners and status: `{run_name}`.", "",
           "| row | limit | at tt | worst over the corners (where) | status |",
           "|---|---|---|---|---|"]
    for row in rows:
        about = row["about"]
        unit = row.get("unit", "")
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
                   f"{worst_txt} {unit if worst else ''} | {status} |".replace("  ", " "))
    readme = ROOT / "README.md"
    text = readme.read_text()
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + "\n".join(out) + "\n" + END + tail)


if __name__ == "__main__":
    main(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]), sys.argv[4])
