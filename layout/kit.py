"""What every layout script of this project shares: Magic in batch on the kit's rules, one
prototype of each device kind drawn first so that a script can read where the kit's generators put
their contacts, and the device record that a placement fills in.

A block's script imports this module (layout/NAME.py runs with layout/ on its path) and keeps its
own placement and wiring. Each block works in build/layout/NAME/ and writes build/layout/NAME.gds.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

UM = 200                      # Magic internal units (5 nm) in a micron
NFET = "sky130::sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130::sky130_fd_pr__pfet_g5v0d10v5"
RES = "sky130::sky130_fd_pr__res_high_po_1p41"


def magic(script: Path, cwd: Path) -> str:
    """Runs one Tcl script in Magic, batch, with the kit's rc file; its log beside the script."""
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                         cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (cwd / (script.stem + ".log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"magic failed on {script} (log in {cwd})")
    return run.stdout


def read_mag(path: Path) -> tuple[dict, tuple]:
    """A .mag file's rectangles by layer, and its FIXED_BBOX."""
    layers, layer, fixed = defaultdict(list), None, None
    for line in path.read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
        elif line.startswith("rect ") and layer not in (None, "checkpaint"):
            layers[layer].append(tuple(int(v) for v in line.split()[1:5]))
        elif "FIXED_BBOX" in line:
            fixed = tuple(int(v) for v in line.split()[2:6])
    if fixed is None:
        sys.exit(f"{path}: no FIXED_BBOX")
    return layers, fixed


def bound(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def near(a, b, d=20):
    return a[0] - d <= b[2] and b[0] - d <= a[2] and a[1] - d <= b[3] and b[1] - d <= a[3]


def geometry(path: Path) -> dict:
    """Where a generator cell's contacts fall, in the cell's own coordinates: a MOS's
    source/drain strips (left to right) and gate contacts, a resistor array's contact heads (tops
    and bottoms, left to right), and the guard ring's metal1 along its bottom side."""
    layers, fixed = read_mag(path)
    m1 = layers["metal1"] + layers["viali"]
    outline = bound([r for rects in layers.values() for r in rects])

    def metal_on(r):
        return bound([m for m in m1 if near(m, r)])

    geo = {"fixed": fixed, "outline": outline}
    if layers.get("xpolycontact"):
        heads = layers["xpolycontact"]
        geo["tops"] = sorted((metal_on(r) for r in heads if r[1] > 0), key=lambda r: r[0])
        geo["bottoms"] = sorted((metal_on(r) for r in heads if r[3] < 0), key=lambda r: r[0])
        low = min(r[1] for r in heads)
    else:
        diffc = layers.get("mvndiffc") or layers.get("mvpdiffc")
        geo["strips"] = sorted((metal_on(r) for r in diffc), key=lambda r: r[0])
        geo["gates"] = [metal_on(r) for r in layers["polycont"]]
        low = min(r[1] for r in diffc)
    geo["ring"] = bound([m for m in m1 if m[3] < low - 20])
    return geo


def protos(work: Path, kinds: dict) -> dict:
    """Draws one device of each kind (name: (generator, parameters)) in work/proto and returns
    each kind's geometry."""
    proto = work / "proto"
    proto.mkdir(parents=True, exist_ok=True)
    for f in proto.glob("*.mag"):       # Magic would draw over a cell left from an earlier run
        f.unlink()
    lines = ["snap internal", "load protos"]
    for i, (kind, (gen, params)) in enumerate(kinds.items()):
        lines += [f"box {i * 20000} 0 {i * 20000} 0", f"magic::gencell {gen} {kind} {params}"]
    lines += ["writeall force", "quit -noprompt"]
    (proto / "protos.tcl").write_text("\n".join(lines) + "\n")
    magic(proto / "protos.tcl", proto)
    uses = dict(re.findall(r"^use (\S+)\s+(\S+)", (proto / "protos.mag").read_text(), re.M))
    cells = {inst: cell for cell, inst in uses.items()}
    missing = set(kinds) - set(cells)
    if missing:
        sys.exit(f"protos.mag lacks {sorted(missing)}")
    return {k: geometry(proto / f"{cells[k]}.mag") for k in kinds}


def workdir(out: Path, cell: str) -> Path:
    """build/layout/CELL/, emptied of the cells an earlier run left."""
    work = out / cell
    work.mkdir(parents=True, exist_ok=True)
    for f in [*work.glob("*.mag"), *work.glob("*.gds"), out / f"{cell}.gds"]:
        if f.exists():
            f.unlink()
    return work


def write_cell(out: Path, cell: str, tcl: list[str], want: list[str], check: bool) -> str:
    """Runs the block's placement and wiring (tcl, after `load CELL`), saves the cell, writes
    out/CELL.gds, and fails unless every device named in want was placed (and, with check, unless
    Magic's full DRC finds nothing). Returns Magic's log."""
    work = out / cell
    t = list(tcl) + [f"save {cell}", "writeall force", f"gds write {(out / cell).with_suffix('.gds')}"]
    if check:
        t += ["drc style drc(full)", "drc on", "select top cell", "drc check", "drc catchup",
              "puts \"DRC count: [drc list count total]\"", "puts [drc listall why]"]
    t += ["quit -noprompt"]
    (work / f"{cell}.tcl").write_text("\n".join(t) + "\n")
    log = magic(work / f"{cell}.tcl", work)
    placed = re.findall(r"^use \S+\s+(\S+)", (work / f"{cell}.mag").read_text(), re.M)
    if sorted(placed) != sorted(want):
        sys.exit(f"{cell}.mag holds {len(placed)} devices, not the {len(want)} drawn: "
                 f"missing {sorted(set(want) - set(placed))}")
    if check:
        count = re.search(r"^DRC count: (\d+)", log, re.M)
        if not count:
            sys.exit(f"no DRC count in {work / (cell + '.log')}")
        print(f"Magic DRC (full rules): {count.group(1)} errors")
        if int(count.group(1)):
            print(log[count.end():count.end() + 4000])
            sys.exit(1)
    return log


class Device:
    """One generator cell and the nets on its terminals.
    MOS: strips (source/drain contacts, left to right), gate, ring (body).
    Resistor array: (top, bottom) net of each resistor, left to right; ring (body)."""

    def __init__(self, name, kind, strips=None, gate=None, ring=None, ends=None):
        self.name, self.kind = name, kind
        self.strips, self.gate, self.ring, self.ends = strips, gate, ring, ends
        self.x = self.y = 0


def mos(name, kind, nets, gate, body):
    """nets: source/drain strip nets, left to right (nf+1 of them)."""
    return Device(name, kind, strips=nets, gate=gate, ring=body)


def fingers(nf, outer, inner):
    """Strip nets of an nf-finger device whose outer strips are on net outer."""
    return [outer if i % 2 == 0 else inner for i in range(nf + 1)]


def tcl_box(r):
    return f"box {r[0]} {r[1]} {r[2]} {r[3]}"


def square(x, y, h):
    """A square of half size h about (x, y)."""
    return (x - h, y - h, x + h, y + h)


def place_row(row, geo, gap, x=0):
    """The row's devices left to right from x, gap apart between outlines; returns the right
    edge of the last outline."""
    for d in row:
        o = geo[d.kind]["outline"]
        d.x = x - o[0]
        x = d.x + o[2] + gap
    return x - gap


def devices_tcl(cell, devices, kinds, geo):
    """The Tcl that opens cell and places each device's generator cell at (d.x, d.y)."""
    t = ["snap internal", f"load {cell}", "drc off"]
    for d in devices:
        gen, params = kinds[d.kind]
        f = geo[d.kind]["fixed"]
        t += [f"box {d.x + f[0]} {d.y + f[1]} {d.x + f[0]} {d.y + f[1]}",
              f"magic::gencell {gen} {d.name} {params}"]
    return t + [f"load {cell}"]


def paint_tcl(paint, layers):
    """The Tcl that paints each layer's rectangles, in the order of layers."""
    return [line for layer in layers for r in paint[layer] for line in (tcl_box(r), f"paint {layer}")]


def ports_tcl(labels):
    """The Tcl that labels each (net, layer, rectangle) and makes it a port, numbered in order."""
    return [line for k, (net, layer, r) in enumerate(labels, 1)
            for line in (tcl_box(r), f"label {net} c {layer}", f"port make {k}")]


def trunk_rect(x, ys, half, end, least=400):
    """A vertical trunk of half width half at x, reaching end beyond the outermost of the track
    centres ys, and at least least long."""
    lo, hi = min(ys) - end, max(ys) + end
    return (x - half, lo, x + half, max(hi, lo + least))
