"""Tests of the datasheet tables written from a run's values."""

import csv
import importlib.util
from pathlib import Path

import pytest

from weilna import MeasureError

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
