"""Tests of the crossings table's writer (tools/crossings.py) on made-up runs in tests/cases/crossings/.

The made-up configuration has two crossings (c1, c2), a locked file with a row at two loads, a
stretch row, a row whose bench is not there and a mismatch row, and one project row. Crossing c2
misses two figures and lost one run, whose message is in its log; its values file lacks the stretch
row, whose figure is then read from the log.
"""
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

CASE = "tests/cases/crossings"


def write(tmp_path, runs):
    out = tmp_path / "crossings.md"
    rc = crossings.main(["--config", f"{CASE}/crossings.toml", "--runs", str(runs), "--out", str(out),
                         "--table-only"])
    return rc, out


def line_of(text, start):
    hits = [ln for ln in text.splitlines() if ln.startswith(start)]
    assert len(hits) == 1, (start, hits)
    return hits[0]


def test_table_holds_figures_misses_and_errors(tmp_path):
    rc, out = write(tmp_path, ROOT / CASE / "runs")
    assert rc == 1  # one figure was not measured
    text = out.read_text()
    assert text.splitlines()[0] == crossings.FIRST_LINE
    assert "tools/crossings.py" in text.splitlines()[0]
    assert "commit 0000000" in text  # the source state recorded beside the runs
    assert line_of(text, "| gain | amp | load=0.001 |").endswith("| 61.5 met | 48 **missed** |")
    assert line_of(text, "| gain | amp | load=0.05 |").endswith("| 52.25 met | **error** |")
    assert line_of(text, "| delay (stretch) | amp | - | at most 3 ns |").endswith(
        "| 2.5 met | 3.5* **missed** |")
    assert line_of(text, "| gain_ceiling (project row) | amp | load=0.05 |").endswith(
        "| 52.25 met | **error** |")
    assert "- missed: gain (amp.gain_db) at c2 load=0.001: 48 dB against at least 50 dB" in text
    assert "- missed: delay (amp.delay_ns) at c2: 3.5 ns against at most 3 ns (stretch)" in text
    assert line_of(text, "- error: gain (amp.gain_db) at c2 load=0.05: the post of bench amp exited")
    assert "no fall of level 1.65 (figure gain_db)" in text
    assert "- c1: every row met" in text
    assert "- c2: gain (missed on the schematic); delay (missed on the schematic (stretch)); " \
           "gain_ceiling (not measured)" in text
    assert "- power (pwr.p_uw)" in text  # its bench is not in the configuration
    assert "gain_mismatch" not in text  # mismatch rows are not run at the crossings


def test_a_complete_run_exits_0(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(ROOT / CASE / "runs", runs)
    with open(runs / "c2" / "spec" / "values.csv", "a") as fh:
        fh.write("gain,c2 load=0.05,50.5,dB,schematic\ngain_ceiling,c2 load=0.05,50.5,dB,schematic\n")
    rc, out = write(tmp_path, runs)
    assert rc == 0  # misses are results, not errors
    assert "**error**" not in out.read_text()


def test_a_crossing_with_no_values_file_is_all_errors(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(ROOT / CASE / "runs", runs)
    (runs / "c2" / "spec" / "values.csv").unlink()
    (runs / "c2.log").write_text("SIGNOFF ERROR: the deck of bench amp never uses {load}\n")
    rc, out = write(tmp_path, runs)
    assert rc == 1
    text = out.read_text()
    assert text.count("- error:") == 4  # both gain points, delay and gain_ceiling
    assert line_of(text, "- error: gain (amp.gain_db) at c2 load=0.001: no values file; the log")
    assert "never uses {load}" in text


def test_a_garbled_values_file_fails_and_writes_nothing(tmp_path, capsys):
    rc, out = write(tmp_path, ROOT / CASE / "garbled")
    assert rc == 1
    assert not out.exists()
    assert "unparsed value '4#.0'" in capsys.readouterr().err
