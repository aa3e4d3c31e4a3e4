"""Writes the README's results table from a sign-off run's spec/table.md and spec/values.csv.

    python3 tools/results_table.py build/signoff/mobilerailguard "signoff run ..., date"

The table sits in README.md between the two marker lines below, and is replaced there; the run's
name is given by the caller, since only the caller knows which command made the folder.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- results table: written by tools/results_table.py; do not edit by hand -->"
END = "<!-- end of results table -->"


def main(run: Path, run_name: str) -> None:
    spec = run / "spec"
    with open(ROOT / "signoff" / "mobilerailguard.limits.toml", "rb") as fh:
        rows = tomllib.load(fh)["spec"]
    table = {}
    for line in (spec / "table.md").read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            table[cells[0]] = cells
    values: dict[str, list[tuple[str, str]]] = {}
    with open(spec / "values.csv") as fh:
        for rec in csv.DictReader(fh):
            values.setdefault(rec["row"], []).append((rec["where"], rec["value"]))
    out = [f"Run: `{run_name}` (all five corners; the figures at tt are that run's tt points).", "",
           "| row | limit | at tt | worst over the corners (where) | status |",
           "|---|---|---|---|---|"]
    for row in rows:
        about = row["about"]
        unit = row.get("unit", "")
        if about not in table:
            raise SystemExit(f"row {row['name']} ({about}) is not in {spec / 'table.md'}")
        _, limit, worst, _, where, _, _, status = table[about]
        tt = [float(v) for w, v in values.get(row["name"], []) if w.split()[0] == "tt"]
        at_tt = (f"{min(tt):.4g}" if len(tt) == 1 else f"{min(tt):.4g} to {max(tt):.4g}") if tt else "none"
        worst_txt = f"{worst} ({where})" if worst else "none"
        out.append(f"| {row['name']}: {about} | {limit} {unit} | {at_tt} {unit if tt else ''} | "
                   f"{worst_txt} {unit if worst else ''} | {status} |".replace("  ", " "))
    readme = ROOT / "README.md"
    text = readme.read_text()
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + "\n".join(out) + "\n" + END + tail)


if __name__ == "__main__":
    main(Path(sys.argv[1]), sys.argv[2])
