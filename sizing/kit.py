"""Kit points for the sizing equations: short ngspice operating points on the SKY130 models.

The header includes the same model files, per corner, as the sign-off's decks (libs.tech/combined
under $PDK_ROOT); the corners themselves (process, resistor corner, temperature, VIN) are read from
the locked limits file. One thread, a fixed seed, no mismatch.
"""
from __future__ import annotations

import os
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "mobilerailguard.limits.toml"


class KitError(Exception):
    """A kit point could not be simulated or read."""


def corners() -> dict[str, dict]:
    with open(LIMITS, "rb") as fh:
        return {c["name"]: c for c in tomllib.load(fh)["corner"]}


def header(corner: str) -> str:
    c = corners()[corner]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not pdk.is_dir():
        raise KitError(f"kit not found at {pdk}")
    res = {"high": "high", "low": "low"}.get(c.get("res", ""), "nom")
    cap = {"high": "high", "low": "low"}.get(c.get("cap", ""), "nom")
    rc = {"nom": "typical"}.get(res, res)
    cc = {"nom": "typical"}.get(cap, cap)
    p = c["process"]
    files = [f"continuous/parameters_fet_{p}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{p}.spice",
             f"corners/{p}/specialized_cells.spice", f"rescap/res_{rc}__cap_{cc}.spice",
             f"rescap/res_{rc}__cap_{cc}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {pdk / f}" for f in files]
    lines += [".option seed=1", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines)


def op(corner: str, circuit: str, probes: dict[str, str]) -> dict[str, float]:
    """Operating point of `circuit` at `corner`; returns each probe expression's value."""
    names = list(probes)
    lets = "\n".join(f"let {n} = {e}" for n, e in probes.items())
    deck = (f"* sizing kit point\n{header(corner)}\n{circuit}\n.control\nset num_threads=1\n"
            f"op\n{lets}\nset wr_vecnames\nset wr_singlescale\nwrdata out.txt {' '.join(names)}\n"
            ".endc\n.end\n")
    with tempfile.TemporaryDirectory(prefix="sizing-") as tmp:
        (Path(tmp) / "kit.sp").write_text(deck)
        (Path(tmp) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
        proc = subprocess.run(["ngspice", "-b", "kit.sp"], cwd=tmp, capture_output=True,
                              text=True, timeout=120)
        out = Path(tmp) / "out.txt"
        if proc.returncode != 0 or not out.is_file():
            raise KitError(f"ngspice failed at {corner}: {proc.stdout[-400:]}{proc.stderr[-400:]}")
        rows = [ln.split() for ln in out.read_text().splitlines() if ln.strip()]
    if len(rows) != 2 or rows[0][1:] != names:
        raise KitError(f"unreadable kit point at {corner}: {rows}")
    return dict(zip(names, (float(v) for v in rows[1][1:])))
