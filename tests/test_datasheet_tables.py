"""Tests of the datasheet tables written from a run's values."""

import csv
import importlib.util
from pathlib import Path

import pytest

from weilna import MeasureError, model_bench, model_fit

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet_tables.py"


@pytest.fixture(scope="module")
def tables():
    specification = importlib.util.spec_from_file_location("datasheet_tables", SCRIPT)
    script = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(script)
    return script


@pytest.fixture
def records(cases):
    print("test_datasheet_tables: reading datasheet_values.csv")
    with (cases / "datasheet_values.csv").open() as handle:
        return list(csv.DictReader(handle))


def test_peak_current_rows(tables, records):
    # the sample's 4.5 mA is left out, and each corner keeps its own pair in the run's order
    rows = tables.corner_rows(records, tables.PEAK_CURRENT)
    assert rows == [["``tt``", "2.38", "2.14"], ["``ss_cold``", "1.95", "2.42"]]


def test_stability_rows(tables, records):
    rows = tables.corner_rows(records, tables.STABILITY)
    assert rows == [["``tt``", "1.0000008", "1.0102"], ["``ss_cold``", "1.0000006", "1.0231"]]


def test_peak_current_table(tables, records):
    header = ["Corner"] + [title for title, _, _ in tables.PEAK_CURRENT]
    text = tables.rst_table(header, tables.corner_rows(records, tables.PEAK_CURRENT), "From the run.")
    assert text.splitlines()[:2] == [".. From the run.", ""]
    assert "   * - Corner\n     - Peak at power-on (mA)\n     - Peak at wake (mA)\n" in text
    assert "   * - ``ss_cold``\n     - 1.95\n     - 2.42\n" in text


def test_corner_missing_a_row_fails(tables, records):
    cut = [record for record in records if not (record["row"] == "supply_peak_wake" and record["where"] == "ss_cold")]
    with pytest.raises(MeasureError, match="lacks ss_cold supply_peak_wake"):
        tables.corner_rows(cut, tables.PEAK_CURRENT)


def test_run_without_the_rows_fails(tables, records):
    cut = [record for record in records if not record["row"].startswith("supply_peak")]
    with pytest.raises(MeasureError, match="lacks supply_peak_power_on and supply_peak_wake"):
        tables.corner_rows(cut, tables.PEAK_CURRENT)


def test_garbled_value_fails(tables, records):
    garbled = [dict(record, value="2.1x") if record["row"] == "supply_peak_wake" else record for record in records]
    with pytest.raises(MeasureError, match="supply_peak_wake at tt reads '2.1x'"):
        tables.corner_rows(garbled, tables.PEAK_CURRENT)


FULL = model_fit.ModelParameters(54.4, 8.13e-9, 411e-15, 11.7e-3, 9.7, 891.0, 8.70e-9, 105e-15,
                                 325e-15, 450e-15, 0.95e-9, 10.3e-12)
HALF = FULL._replace(gm=5.54e-3, a3=34.9, en=1.36e-9, in_=15.9e-12)


def model_run(runs, folder, parameters, corner, lp):
    print(f"test_datasheet_tables: model run {folder}")
    (runs / folder).mkdir()
    (runs / folder / "weilna_model.spice").write_text(model_bench.card_text(parameters, corner, lp))


def test_cards_of_both_modes(tables, tmp_path):
    model_run(tmp_path, "tt", FULL, "tt", False)
    model_run(tmp_path, "tt_lp_1", HALF, "tt", True)
    model_run(tmp_path, "ss_cold", FULL._replace(gm=12.6e-3), "ss_cold", False)
    cards = tables.model_cards(tmp_path, ["tt", "ss_cold", "tt lp=1"])
    assert [(name, where) for name, where, _ in cards] == [
        ("weilna_tt", "tt"), ("weilna_tt_lp", "tt lp=1"), ("weilna_ss_cold", "ss_cold")]
    assert [float(parameters["gm"]) for _, _, parameters in cards] == [0.0117, 0.00554, 0.0126]


def test_parameter_table_of_each_mode(tables, tmp_path):
    model_run(tmp_path, "tt", FULL, "tt", False)
    model_run(tmp_path, "tt_lp_1.0", HALF, "tt", True)
    cards = tables.model_cards(tmp_path, ["tt", "tt lp=1.0"])
    figures = {"tt": {"model_agreement": 0.125, "iip3": -7.8}, "tt lp=1.0": {"model_agreement_lp": 0.41, "lp_iip3": -13.9}}
    low = tables.parameter_table(cards, figures, False, "From the run.")
    high = tables.parameter_table(cards, figures, True, "From the run.")
    assert "   * - ``weilna_tt``\n     - 54.4\n" in low and "weilna_tt_lp" not in low
    assert low.endswith("     - 0.12\n     - -7.8\n")
    assert "   * - ``weilna_tt_lp``\n     - 54.4\n" in high and "``weilna_tt``" not in high
    assert "     - 5.54\n     - 34.9\n" in high
    assert high.endswith("     - 15.9\n     - 0.41\n     - -13.9\n")


def test_card_of_the_other_mode_fails(tables, tmp_path):
    model_run(tmp_path, "tt_lp_1", FULL, "tt", False)
    with pytest.raises(MeasureError, match="does not begin with '\\* Weilna model card for corner tt, lp high"):
        tables.model_cards(tmp_path, ["tt lp=1"])


def test_missing_model_run_fails(tables, tmp_path):
    model_run(tmp_path, "tt", FULL, "tt", False)
    with pytest.raises(MeasureError, match="tt_lp_1/weilna_model.spice missing"):
        tables.model_cards(tmp_path, ["tt", "tt lp=1"])


def test_where_of_another_parameter_fails(tables):
    assert tables.corner_mode("ff_hot lp=0") == ("ff_hot", False)
    with pytest.raises(MeasureError, match="'tt vdd=1.1' is no corner"):
        tables.corner_mode("tt vdd=1.1")


def test_modes_side_by_side_take_the_worse_of_each_mode(tables):
    records = [{"row": row, "where": where, "value": value} for row, where, value in [
        ("s21_band", "tt", "11.1"), ("s21_band", "ss_hot", "9.4"), ("s21_band", "ff_cold", "12.0"),
        ("lp_s21_band", "tt lp=1", "6.1"), ("lp_s21_worst", "ss_hot lp=1", "3.5"),
        ("lp_s21_worst", "ss_hot_rlow lp=1", "3.9"), ("s21_band", "tt sample 3", "1.0")]]
    assert tables.mode_cell(records, ["s21_band"], "{:.2f}", "least") == ["11.10", "9.40 (ss_hot)"]
    assert tables.mode_cell(records, ["lp_s21_band", "lp_s21_worst"], "{:.2f}", "least") == ["6.10", "3.50 (ss_hot)"]
    assert tables.mode_cell(records, ["s21_band"], "{:.2f}", "most") == ["11.10", "12.00 (ff_cold)"]
    with pytest.raises(MeasureError, match="lacks lp_power"):
        tables.mode_cell(records, ["lp_power"], "{:.2f}", "most")
