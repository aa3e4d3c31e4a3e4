"""A small reader of the project's hand-written cells: instances of each .subckt with their nets,
model and parameters (continuation lines joined, comments and inline ` $ ` comments dropped)."""
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"


def instances(cell: str) -> dict[str, dict]:
    text = (CELLS / f"{cell}.spice").read_text().splitlines()
    lines: list[str] = []
    for ln in text:
        ln = ln.split(" $ ")[0]
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        elif ln.strip() and not ln.lstrip().startswith("*"):
            lines.append(ln)
    out, inside = {}, False
    for ln in lines:
        words = ln.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx":
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            out[words[0]] = {"nets": plain[:-1], "model": plain[-1],
                             "params": {k: float(v) for k, v in params.items()}}
    if not out:
        raise ValueError(f"no instances found for {cell}")
    return out
