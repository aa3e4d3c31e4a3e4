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


# The deck readers: the sheet's bench conditions come from the deck that the run simulated.

RUN_SP = """* a run's deck
.param esr=0.05 vhold=3.3 rsrc=1e12
Vin VIN 0 PWL(0 5.0 200u 5.0 2.2m 3.0 32.2m 0)
Vdip VIN 0 PWL(0 0 10u 5.0 {tdip} 5.0)
Iload VOUT 0 PWL(0 0 1300u 1m 1301u 50m 1500u 50m 1501u 1m  1700u 1m)
Cvin VIN 0 1u
Rvin VIN 0 10k
.control
alterparam rsrc = 1
.endc
"""


@pytest.mark.parametrize("tok, value", [("1u", 1e-6), ("2.2m", 2.2e-3), ("10k", 1e4),
                                        ("1meg", 1e6), ("1e12", 1e12), ("5.0", 5.0), ("3p", 3e-12)])
def test_spice_number(tok, value):
    assert datasheet.spice_number(tok) == pytest.approx(value)


def test_deck_readers(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_SP)
    pts = datasheet.pwl_points(tmp_path, "Vin")
    assert [x for pt in pts for x in pt] == pytest.approx([0, 5.0, 200e-6, 5.0, 2.2e-3, 3.0,
                                                           32.2e-3, 0.0])
    assert datasheet.ramps(pts) == "from 5 V to 3 V at 1 V/ms, then to 0 V at 0.1 V/ms"
    assert datasheet.element_value(tmp_path, "Cvin") == pytest.approx(1e-6)
    assert datasheet.element_value(tmp_path, "rvin") == pytest.approx(1e4)
    assert datasheet.deck_param(tmp_path, "rsrc") == pytest.approx(1e12)
    assert datasheet.alter_param(tmp_path, "rsrc") == pytest.approx(1.0)
    steps = datasheet.step_words(datasheet.pwl_points(tmp_path, "Iload"), 1250e-6, 1600e-6)
    assert steps == "1 to 50 mA at 1300 us (1 us edge), 50 to 1 mA at 1500 us (1 us edge)"


def test_deck_readers_refuse(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_SP)
    with pytest.raises(datasheet.SheetError, match="not all numbers"):
        datasheet.pwl_points(tmp_path, "Vdip")
    with pytest.raises(datasheet.SheetError, match="no element Vbias"):
        datasheet.pwl_points(tmp_path, "Vbias")
    with pytest.raises(datasheet.SheetError, match="no alterparam vdd"):
        datasheet.alter_param(tmp_path, "vdd")
    with pytest.raises(datasheet.SheetError, match="no load step"):
        datasheet.step_words(datasheet.pwl_points(tmp_path, "Iload"), 1600e-6, 1650e-6)
    with pytest.raises(datasheet.SheetError, match="no such file"):
        datasheet.pwl_points(tmp_path / "missing", "Vin")


def test_span_gives_both_ends_and_where():
    figs = [(11.2346, "tt_a"), (10.8367, "tt_b"), (11.0553, "tt_c")]
    assert datasheet.span(figs, "us") == "10.84 to 11.23 us (tt_b; tt_a)"
    assert datasheet.span(figs, "us", where=False) == "10.84 to 11.23 us"
    assert datasheet.span([(1.0, "tt")], "V") == "1 V (tt)"


def run_at(tmp_path, netlists, values_csv):
    (tmp_path / "netlists").mkdir(parents=True)
    for name in netlists:
        (tmp_path / "netlists" / name).write_text("* netlist\n")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(values_csv)
    return datasheet.Run(tmp_path, "signoff sim test", "spec/values.csv")


def test_run_source_from_the_runs_netlists(tmp_path):
    run = run_at(tmp_path, ["bias.schematic.spice", "dropout_detector.spice"],
                 "row,where,value,unit,netlist\n")
    assert datasheet.run_source(run, datasheet.CONFIG) == \
        "schematic, dropout_detector from its extracted layout"


def test_run_source_with_no_netlists_and_no_records_fails(tmp_path):
    run = run_at(tmp_path, [], "row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.SheetError, match="netlists are not known"):
        datasheet.run_source(run, datasheet.CONFIG)


def test_figures_name_their_generator_and_run(monkeypatch, tmp_path):
    from PIL import Image

    monkeypatch.setattr(datasheet, "STAGE", tmp_path)
    plt, fig, (ax,) = datasheet.new_figure()
    ax.plot([0, 1], [0, 1])
    name = datasheet.save(plt, fig, "ds_test.png", "a test curve; run 1; schematic")
    text = Image.open(tmp_path / name).text
    assert text["Software"] == "tools/datasheet.py (make datasheet)"
    assert text["Description"] == "a test curve; run 1; schematic"


def test_results_table_names_the_model():
    import results_table

    config = "signoff/mobilerailguard.toml"
    rows, _ = results_table.rows_of(config)
    model = next(r for r in rows if r["name"] == "model_vl")
    plain = next(r for r in rows if r["name"] == "dropout")
    assert results_table.netlist_of(config, model).startswith("model/ldo.va (Verilog-A model) "
                                                              "against the transistors")
    assert results_table.netlist_of(config, plain) == results_table.row_netlist(config, plain)


def test_results_table_names_the_blocks_a_bench_simulates():
    import results_table

    config = "signoff/mobilerailguard.toml"
    cfg, _ = results_table.load_config(config)
    cells = cfg["library"]["cells"]
    drawn = results_table.drawn_cells(cfg)
    assert "dropout_detector" in drawn
    # the sensor's bench holds the sensor, the bias cell and fault_output, no regulator
    assert results_table.deck_blocks(results_table.ROOT / "benches/otsense.sp", cells) == {"bias", "ot_sensor",
                                                                            "fault_output"}
    # the flag bench holds the whole regulator (through cells/ldo.spice): every drawn block
    assert results_table.deck_blocks(results_table.ROOT / "benches/flag.sp", cells) == set(cells)
    rows, _ = results_table.rows_of(config)
    flag = next(r for r in rows if r["name"] == "vl_ratio")
    words = results_table.row_netlist(config, flag)
    assert all(c in words for c in drawn) and words.split(" extracted")[0].count(",") == len(drawn) - 1
    ot = next(r for r in rows if r["name"] == "ot_trip")
    assert "dropout_detector" not in results_table.row_netlist(config, ot)
