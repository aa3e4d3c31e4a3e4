"""Give every MOS line of a cell its junction areas and perimeters, by the project's one rule.

    python3 tools/junctions.py cells/bias.spice [more cells]

For a 5 V device of total width W with nf fingers (finger width wf = W/nf) and a diffusion strip of
0.29 um, as Magic extracts the kit's generated devices:
    ad = int((nf+1)/2)*wf*0.29      as = int((nf+2)/2)*wf*0.29
    pd = 2*int((nf+1)/2)*(wf+0.29)  ps = 2*int((nf+2)/2)*(wf+0.29)
A line that already has ad, as, pd and ps is rewritten with the rule's values; the file is edited in
place and nothing else on the line changes. A MOS line without w or l is an error.
"""
import re
import sys
from pathlib import Path

STRIP = 0.29
MOS = re.compile(r"^X\S+(\s+\S+){4}\s+sky130_fd_pr__[np]fet_g5v0d10v5\b", re.IGNORECASE)


def junctions(w: float, nf: int) -> dict[str, float]:
    wf = w / nf
    return {"ad": (nf + 1) // 2 * wf * STRIP, "as": (nf + 2) // 2 * wf * STRIP,
            "pd": 2 * ((nf + 1) // 2) * (wf + STRIP), "ps": 2 * ((nf + 2) // 2) * (wf + STRIP)}


def fix_line(line: str) -> str:
    end = "\n" if line.endswith("\n") else ""
    body, sep, comment = line.rstrip("\n").partition(" $ ")
    params = dict(re.findall(r"(\w+)=(\S+)", body))
    if "w" not in params or "l" not in params:
        raise ValueError(f"MOS line without w or l: {line.strip()}")
    values = junctions(float(params["w"]), int(params.get("nf", 1)))
    body = re.sub(r"\s+(ad|as|pd|ps)=\S+", "", body.rstrip())
    body += "".join(f" {k}={v:.4g}" for k, v in values.items())
    return body + (sep + comment if sep else "") + end


def main(paths: list[str]) -> None:
    for path in map(Path, paths):
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(fix_line(ln) if MOS.match(ln) else ln for ln in lines))


if __name__ == "__main__":
    main(sys.argv[1:])
