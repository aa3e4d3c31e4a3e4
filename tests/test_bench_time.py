"""tools/bench_time.py on run folders written by the test, with set file times."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bench_time  # noqa: E402


def make_run(folder: Path, start: float, end: float, first="run.sp") -> None:
    folder.mkdir(parents=True)
    for name, t in ((first, start), ("run.log", end - 1.0), ("post.log", end)):
        (folder / name).write_text("x")
        os.utime(folder / name, (t, t))


def test_sums_per_bench(tmp_path):
    make_run(tmp_path / "spec/flag/tt_a", 1000.0, 1020.0)
    make_run(tmp_path / "spec/flag/tt_b", 1000.0, 1030.0)
    make_run(tmp_path / "spec/model/tt", 2000.0, 2090.0, first="command.log.cmd")
    table = bench_time.bench_times(tmp_path)
    assert table["flag"] == (2, 50.0, 30.0)
    assert table["model"] == (1, 90.0, 90.0)


def test_run_without_deck_fails(tmp_path):
    (tmp_path / "spec/flag/tt").mkdir(parents=True)
    (tmp_path / "spec/flag/tt/post.log").write_text("x")
    with pytest.raises(SystemExit):
        bench_time.bench_times(tmp_path)


def test_missing_output_fails(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "tools/bench_time.py"), str(tmp_path / "none")],
                       capture_output=True, text=True)
    assert r.returncode != 0
