"""Tests of the refusal of ngspice's transient fallback (measure.common.check_dc_points, which every
post's main and the model bench's runs go through), on ngspice logs in tests/cases/ngspice_logs:
a clean log, a fallback in the second of two analyses (an AC run) after the first converged, a
fallback in a later transient, a log with no analysis, a missing log; from the command line too,
and on a real ngspice run."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.common import MeasureError, check_dc_points, deck_analyses
from model import bench
from test_measure import loop_run

ROOT = Path(__file__).resolve().parents[1]
LOGS = ROOT / "tests" / "cases" / "ngspice_logs"
LOOP_DECK = ROOT / "benches" / "loop.sp"


def test_loop_deck_lists_its_two_ac_runs():
    # the series source's run, then the shunt source's, each from its own operating point
    assert deck_analyses(LOOP_DECK) == ["ac", "ac"]


def test_clean_log_passes():
    # gmin stepping that completes is a DC solution
    check_dc_points(LOGS / "clean.log", LOOP_DECK)


def test_fallback_in_ac_after_a_converged_op_is_refused():
    with pytest.raises(MeasureError, match=r"fallback_ac\.log, line 22: 'Transient op started' "
                                           r"in analysis 2 of 2 \(ac at 125 C\)"):
        check_dc_points(LOGS / "fallback_ac.log", LOOP_DECK)


def test_fallback_in_a_later_transient_is_refused_without_the_deck():
    with pytest.raises(MeasureError, match=r"analysis 2 of 2 \(tran at 167.5 C\)"):
        check_dc_points(LOGS / "fallback_tran.log")


def test_log_with_no_analysis_is_an_error():
    with pytest.raises(MeasureError, match="records no analysis"):
        check_dc_points(LOGS / "no_analysis.log")


def test_missing_log_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="no ngspice log"):
        check_dc_points(tmp_path / "run.log")


def test_truncated_log_before_any_analysis_is_an_error(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((LOGS / "fallback_ac.log").read_text()[:60])
    with pytest.raises(MeasureError, match="records no analysis"):
        check_dc_points(log)


@pytest.mark.parametrize("log, refused", [("clean.log", False), ("fallback_ac.log", True)])
def test_a_post_refuses_the_fallback_from_the_command_line(tmp_path, log, refused):
    # the loop post on a run whose AC data would give a figure: only the log differs
    run, _, _ = loop_run(tmp_path)
    shutil.copy(LOGS / log, run / "run.log")
    shutil.copy(LOOP_DECK, run / "run.sp")
    proc = subprocess.run([sys.executable, "-m", "measure.loop", str(run)], cwd=ROOT,
                          capture_output=True, text=True)
    if refused:
        assert proc.returncode == 1
        assert "Transient op started" in proc.stderr and "run.log" in proc.stderr
        assert "pm_deg =" not in proc.stdout
    else:
        assert proc.returncode == 0, proc.stderr
        assert "pm_deg =" in proc.stdout


@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("stdbuf") is None,
                    reason="ngspice is not on this machine")
def test_model_bench_refuses_a_fallback_of_its_own_runs(tmp_path):
    # a current source into a capacitor has no DC solution: ngspice falls back to its snapshot
    deck = "* no DC point\nI1 0 A 1u\nC1 A 0 1n\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError, match=r"'Transient op started' in analysis 1 of 1 \(op"):
        bench.ngspice(deck, tmp_path, "nodc")
