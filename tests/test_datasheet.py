"""Tests of the datasheet writer's readers: a garbled post log, a threshold curve with the wrong
columns or cut short, and a missing one, each an error and never a blank in the sheet."""
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_post_log_read(tmp_path):
    (tmp_path / "post.log").write_text("ilim_ma = 112.858\niin_ma = 113.173\n")
    assert datasheet.post_figures(tmp_path) == {"ilim_ma": 112.858, "iin_ma": 113.173}


def test_garbled_post_log_fails(tmp_path):
    shutil.copy(CASES / "post_garbled.log", tmp_path / "post.log")
    with pytest.raises(datasheet.SheetError, match="unparsed line"):
        datasheet.post_figures(tmp_path)


def test_missing_figure_fails(tmp_path):
    (tmp_path / "post.log").write_text("ilim_ma = 112.858\n")
    with pytest.raises(datasheet.SheetError, match="no figure iin_ma"):
        datasheet.figure(datasheet.post_figures(tmp_path), "iin_ma", tmp_path)


def threshold_at(monkeypatch, tmp_path, csv_case):
    csv, png = tmp_path / "threshold_curve.csv", tmp_path / "threshold_curve.png"
    if csv_case:
        shutil.copy(CASES / csv_case, csv)
        png.write_bytes(b"\x89PNG\r\n")
    monkeypatch.setattr(datasheet, "THRESHOLD_CSV", csv)
    monkeypatch.setattr(datasheet, "THRESHOLD_PNG", png)


def test_missing_threshold_curve_fails(monkeypatch, tmp_path):
    threshold_at(monkeypatch, tmp_path, None)
    with pytest.raises(datasheet.SheetError, match="make threshold-curve"):
        datasheet.threshold_curve()


def test_threshold_curve_with_wrong_columns_fails(monkeypatch, tmp_path):
    threshold_at(monkeypatch, tmp_path, "threshold_columns.csv")
    with pytest.raises(datasheet.SheetError, match="columns"):
        datasheet.threshold_curve()


def test_truncated_threshold_curve_fails(monkeypatch, tmp_path):
    threshold_at(monkeypatch, tmp_path, "threshold_truncated.csv")
    with pytest.raises(datasheet.SheetError, match="unparsed line"):
        datasheet.threshold_curve()


def test_deck_param_takes_the_runs_own_value(tmp_path):
    (tmp_path / "run.sp").write_text(".param esr=0.1\n.param esr=0.05 iload=0.05\n.param esr=0.1\n")
    assert datasheet.deck_param(tmp_path, "esr") == 0.1
    with pytest.raises(datasheet.SheetError, match="no parameter vdd"):
        datasheet.deck_param(tmp_path, "vdd")
