#!/usr/bin/env python3
"""Extracts a drawn block with Magic (capacitance only) and merges its fingers.

    python3 layout/extract.py CELL [--out build/layout] [--from NETLIST]

With --from, the extraction is not run here: NETLIST is one already made, such as the sign-off's
own (`signoff extract signoff/CELL.toml CELL` writes build/extracted/CELL.spice), and only the
merge is done.

Magic writes one device per finger: the pass array comes out as 2265 devices on ten nets. Each set
of fingers in parallel (same model, w, l and nets) becomes one instance with mult=N m=N, as the
schematic writes them (the kit takes the mismatch area from mult), with the fingers' mean junction
areas and perimeters. Every capacitor is kept as extracted. Writes build/layout/CELL.merged.spice,
whose first line names this script; the sign-off simulates it through `extracted` in a [[cell]].
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import magic  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MOS = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$")
RES = re.compile(r"^X\S+ \S+ \S+ \S+ sky130_fd_pr__res_\S+ .*$")


def extract(gds: Path, cell: str, work: Path) -> Path:
    """Magic's flat extraction of cell from gds, capacitance only, into work/CELL.spice."""
    work.mkdir(parents=True, exist_ok=True)
    for f in work.glob("*.ext"):
        f.unlink()
    # the cell is flattened first, so that coupling between the devices' cells and the wiring
    # above them is extracted as in one flat layout
    t = ["crashbackups stop", "drc off", f"gds read {gds}", f"load {cell}", "select top cell",
         "expand", f"flatten {cell}_flat", f"load {cell}_flat", "select top cell",
         "extract do local", "extract no resistance", "extract all",
         "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on",
         "ext2spice cthresh 0", f"ext2spice -o {cell}.spice", "quit -noprompt"]
    (work / "extract.tcl").write_text("\n".join(t) + "\n")
    magic(work / "extract.tcl", work)
    spice = work / f"{cell}.spice"
    if not spice.is_file():
        sys.exit(f"Magic wrote no {spice}")
    return spice


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(v: str) -> float:
    """A SPICE number with its scale suffix (1.02486k)."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", v.lower())
    if not m:
        sys.exit(f"not a number: {v}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def params(text: str) -> dict[str, float]:
    return {k: number(v) for k, v in re.findall(r"(\w+)=(\S+)", text)}


def merge(lines: list[str], cell: str, origin: str) -> tuple[list[str], int, int]:
    """The netlist with parallel fingers merged; returns (lines, fingers read, instances written)."""
    head, caps, others, groups = None, [], [], defaultdict(list)
    n_read = 0
    joined = []
    for line in lines:                       # join continuation lines
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    for line in joined:
        if line.lower().startswith(".subckt"):
            words = line.split()
            head = " ".join([words[0], cell] + words[2:])   # the flattened copy's name back to the cell's
        elif line.startswith("X"):
            m = MOS.match(line)
            if not m:
                if RES.match(line):          # a resistor unit stays as drawn: none are in parallel
                    others.append(line)
                    continue
                sys.exit(f"neither a MOS finger nor a resistor: {line}")
            d, g, s, b, model, rest = m.groups()
            p = params(rest)
            # the source is the terminal on the body's net where there is one (the kit's model is
            # symmetric): fingers drawn mirrored then fall into one group
            if d == b and s != b:
                d, s = s, d
                p["ad"], p["as"], p["pd"], p["ps"] = p["as"], p["ad"], p["ps"], p["pd"]
            elif d != b and s != b and d > s:
                d, s = s, d
                p["ad"], p["as"], p["pd"], p["ps"] = p["as"], p["ad"], p["ps"], p["pd"]
            groups[(model, d, g, s, b, p["w"], p["l"])].append(p)
            n_read += 1
        elif line.startswith("C"):
            caps.append(line)
    if head is None:
        sys.exit("no .subckt line in the extraction")
    out = [f"* {cell}: written by layout/extract.py (make layout) from {origin}; parallel "
           "fingers merged (mult=N m=N), resistors and capacitors as extracted",
           head]
    for k, ((model, d, g, s, b, w, l), ps) in enumerate(sorted(groups.items())):
        n = len(ps)
        mean = {q: sum(p.get(q, 0.0) for p in ps) / n for q in ("ad", "as", "pd", "ps")}
        out.append(f"XM{k} {d} {g} {s} {b} {model} w={w:g} l={l:g} mult={n} m={n} "
                   + " ".join(f"{q}={mean[q]:.6g}" for q in ("ad", "as", "pd", "ps")))
    out += others + caps + [f".ends {cell}"]
    return out, n_read, len(groups)


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--out", default=str(ROOT / "build" / "layout"))
    ap.add_argument("--from", dest="source", help="merge this extraction instead of running Magic")
    args = ap.parse_args()
    out = Path(args.out).resolve()
    if args.source:
        spice, origin = Path(args.source), f"{args.source} (the sign-off's extraction)"
        if not spice.is_file():
            sys.exit(f"{spice}: no such extraction")
    else:
        gds = out / f"{args.cell}.gds"
        if not gds.is_file():
            sys.exit(f"{gds}: no layout (make layout)")
        spice = extract(gds, args.cell, out / args.cell / "extract")
        origin = f"Magic's extraction of build/layout/{args.cell}.gds"
    merged, n_read, n_out = merge(spice.read_text().splitlines(), args.cell, origin)
    target = out / f"{args.cell}.merged.spice"
    target.write_text("\n".join(merged) + "\n")
    print(f"{target}: {n_read} fingers as {n_out} instances, "
          f"{sum(1 for x in merged if x.startswith('C'))} capacitors")


if __name__ == "__main__":
    main()
