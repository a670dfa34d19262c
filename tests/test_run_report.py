"""Tests of the sign-off report reader."""

import json

import pytest

from weilna import MeasureError, run_report

NOTE = ": simulated from the SPICE netlist, with no layout extracted"


def write(path, notes):
    path.write_text(json.dumps({"checks": {"spec": {"notes": notes}}}))
    return path


def test_schematic_blocks_named(tmp_path):
    report = write(tmp_path / "report.json", ["lna_ota, lna_bias" + NOTE, "something else"])
    assert run_report.blocks_note(report) == "schematic lna_bias, lna_ota, the rest extracted"


def test_every_block_extracted(tmp_path):
    report = write(tmp_path / "report.json", ["the project's own commands"])
    assert run_report.blocks_note(report) == "every block extracted"


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        run_report.blocks_note(tmp_path / "report.json")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"checks": {"spec": ')
    with pytest.raises(MeasureError, match="no spec notes"):
        run_report.blocks_note(report)
    report.write_text('{"checks": {}}')
    with pytest.raises(MeasureError, match="no spec notes"):
        run_report.blocks_note(report)
