"""Time per bench of a signoff run: for each run folder under OUT/spec/BENCH/, the seconds from the
first file signoff wrote there (the deck or the command line) to the last file written (raw files,
logs, the post's log), summed per bench. signoff runs each ngspice run on one thread, so with no
more runs at once than cores this wall time stands for the run's CPU time; it leaves out signoff's
own work and the tests.

    python3 tools/bench_time.py build/signoff/mobilerailguard
"""
import sys
from pathlib import Path


def run_seconds(folder: Path) -> float:
    files = [p for p in folder.rglob("*") if p.is_file()]
    starts = [p.stat().st_mtime for p in files if p.name in ("run.sp", "run.log.cmd", "command.log.cmd")]
    if not starts:
        raise SystemExit(f"{folder}: no deck or command line written by signoff")
    return max(p.stat().st_mtime for p in files) - min(starts)


def bench_times(out: Path) -> dict[str, tuple[int, float, float]]:
    spec = out / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no such folder (run signoff first)")
    table = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = [run_seconds(r) for r in sorted(bench.iterdir()) if r.is_dir()]
        if not runs:
            raise SystemExit(f"{bench}: no run folders")
        table[bench.name] = (len(runs), sum(runs), max(runs))
    return table


def main(argv: list[str]) -> None:
    if len(argv) != 1:
        raise SystemExit("usage: bench_time.py SIGNOFF_OUT_DIR")
    table = bench_times(Path(argv[0]))
    total = sum(s for _, s, _ in table.values())
    print(f"{'bench':<12} {'runs':>5} {'minutes':>8} {'share':>6} {'longest s':>10}")
    for name, (n, s, longest) in sorted(table.items(), key=lambda kv: -kv[1][1]):
        print(f"{name:<12} {n:>5} {s / 60:>8.1f} {100 * s / total:>5.1f}% {longest:>10.1f}")
    print(f"{'all':<12} {sum(n for n, _, _ in table.values()):>5} {total / 60:>8.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
