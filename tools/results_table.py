"""The writer of the README's results table, from the sign-off runs' spec/table.md and values.csv.

    python3 tools/results_table.py RUN "RUN's command" CHAR "CHAR's command" BLOCK "BLOCK's command" ...

BLOCK is a drawn block's own sign-off folder (build/signoff/NAME, of signoff/NAME.toml); give one
or more.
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


def load_config(config: str) -> tuple[dict, dict]:
    """A configuration and its included limits file."""
    with open(ROOT / config, "rb") as fh:
        cfg = tomllib.load(fh)
    with open(ROOT / cfg["include"], "rb") as fh:
        limits = tomllib.load(fh)
    return cfg, limits


def drawn_cells(cfg: dict) -> list[str]:
    """The blocks that a configuration simulates from their extraction: those with a layout key."""
    return [c["name"] for c in cfg.get("cell", []) if c.get("layout") or c.get("extracted")]


def rows_of(config: str) -> tuple[list[dict], str]:
    """The [[spec]] rows of a configuration and its included limits file (the locked ones, then
    the project's own, in their files' order), and the netlists its runs simulate, in words: a
    block with a layout key in the configuration from its extraction, every other block from its
    schematic."""
    cfg, limits = load_config(config)
    drawn = drawn_cells(cfg)
    cells = cfg.get("library", {}).get("cells", [])
    if drawn and set(cells) <= set(drawn):
        netlists = "extracted"
    elif drawn:
        netlists = f"{', '.join(drawn)} extracted, other blocks schematic"
    else:
        netlists = "schematic"
    return limits.get("spec", []) + cfg.get("spec", []), netlists


def deck_blocks(path: Path, cells: list[str], seen: set | None = None) -> set[str]:
    """The library's blocks that a deck simulates: each project file it includes (cells/ldo.spice
    among them) read in turn, and every block whose subcircuit an instance line names."""
    seen = set() if seen is None else seen
    if path in seen:
        return set()
    seen.add(path)
    if not path.exists():
        raise SystemExit(f"{path}: included by a bench, not found")
    found = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include" and len(words) > 1:
            name = words[1].strip("'\"")
            if "$" in name:         # the kit's files
                continue
            # ngspice looks beside the including file first, then in the run's folder (the root)
            inc = path.parent / name if (path.parent / name).exists() else ROOT / name
            found |= deck_blocks(inc, cells, seen)
        elif words[0][0] in "Xx":
            found |= {w for w in words[1:] if w in cells}
    return found


def row_netlist(config: str, row: dict) -> str:
    """The netlist column of one row: the drawn blocks that its bench simulates, from their
    extraction, and every other block it simulates from its schematic. A command bench names its
    blocks in its cell key."""
    cfg, _ = load_config(config)
    cells = cfg.get("library", {}).get("cells", [])
    bench_name = row["figure"].split(".")[0]
    bench = next((b for b in cfg.get("bench", []) if b["name"] == bench_name), None)
    if bench is None:
        raise SystemExit(f"row {row['name']}: no bench {bench_name} in {config}")
    if "deck" in bench:
        used = deck_blocks(ROOT / bench["deck"], cells)
    else:
        cell = bench.get("cell", [])
        used = set([cell] if isinstance(cell, str) else cell)
    if not used:
        raise SystemExit(f"row {row['name']}: bench {bench_name} simulates no block of {config}")
    ext = [c for c in drawn_cells(cfg) if c in used]
    rest = sorted(used - set(ext))
    if not ext:
        return "schematic"
    if not rest:
        return f"{', '.join(ext)} extracted"
    return f"{', '.join(ext)} extracted, {len(rest)} other block{'s' if len(rest) > 1 else ''} schematic"


def table_rows(spec: Path) -> dict[str, list[str]]:
    """A run's spec/table.md, its cells by the row's text."""
    out = {}
    for line in (spec / "table.md").read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{spec / 'table.md'}: unparsed line: {line}")
        out[cells[0]] = cells
    return out


def netlist_of(config: str, row: dict) -> str:
    """The netlist column: a model row compares the Verilog-A model with the transistors."""
    netlists = row_netlist(config, row)
    if row.get("figure", "").startswith("model."):
        return f"model/ldo.va (Verilog-A model) against the transistors ({netlists})"
    return netlists


def lines_for(config: str, spec: Path, char_tt: dict, run_tt: dict) -> list[str]:
    """One table line a row of CONFIG: the figure at tt from CHAR (the typical characterisation,
    which also gives rows that the sign-off runs at other corners only, as dropout) or, where CHAR
    has none (the mismatch rows), RUN's tt samples, marked *; the worst over the corners and the
    status from RUN."""
    rows, _ = rows_of(config)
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
                   f"{worst_txt} {unit if worst else ''} | {netlist_of(config, row) if worst else 'none'} | "
                   f"{status} |".replace("  ", " "))
    return out


def dated(folder: Path, name: str) -> str:
    """A run's name with the date of its values file."""
    stamp = (folder / "spec" / "values.csv").stat().st_mtime
    return f"{name}, {datetime.date.fromtimestamp(stamp).isoformat()}"


def main(run: Path, run_name: str, char: Path, char_name: str, blocks: list[tuple[Path, str]]) -> None:
    """RUN is the regulator's `signoff run` folder (build/signoff/mobilerailguard), CHAR the folder
    of `make characterise`, BLOCKS each drawn block's own `signoff run` folder (build/signoff/NAME,
    for signoff/NAME.toml), whose rows end the table. The runs' names come from the caller, since
    only it knows which commands made the folders."""
    run_name, char_name = dated(run, run_name), dated(char, char_name)
    named = [(folder, dated(folder, name)) for folder, name in blocks]
    last = "; ".join(f"`{name}`" for _, name in named)
    out = [f"At tt: `{char_name}`, but for rows marked *, whose tt figures are the tt samples of the",
           f"sign-off run. Worst over the corners and status: `{run_name}`; the drawn blocks' own",
           f"rows, last: {last}.",
           "Status is signoff's own word, which says \"on the schematic\" while any block of a run is",
           "simulated from its schematic; the netlist column names the drawn blocks that the row's",
           "bench simulates from their extraction.", "",
           "| row | limit | at tt | worst over the corners (where) | netlist | status |",
           "|---|---|---|---|---|---|"]
    out += lines_for("signoff/mobilerailguard.toml", run / "spec", tt_values(char / "spec"),
                     tt_values(run / "spec"))
    for folder, _ in named:
        config = f"signoff/{folder.name}.toml"
        if not (ROOT / config).exists():
            raise SystemExit(f"{folder}: no configuration {config} for this run folder")
        block_tt = tt_values(folder / "spec")
        out += lines_for(config, folder / "spec", block_tt, block_tt)
    readme = ROOT / "README.md"
    text = readme.read_text()
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + "\n".join(out) + "\n" + END + tail)


if __name__ == "__main__":
    if len(sys.argv) < 7 or len(sys.argv) % 2 == 0:
        raise SystemExit(__doc__)
    pairs = sys.argv[5:]
    main(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]), sys.argv[4],
         [(Path(pairs[k]), pairs[k + 1]) for k in range(0, len(pairs), 2)])
