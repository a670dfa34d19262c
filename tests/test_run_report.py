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


def test_netlist_names_the_schematic_blocks(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench model\n* lna_core, extracted by Magic\n.subckt lna_core a b\n.ends\n"
                     "* lna_bias\n.subckt lna_bias a b\n.ends\n* lna_ota\n.subckt lna_ota a b\n.ends\n")
    assert run_report.netlist_note(cells) == "schematic lna_bias, lna_ota, the rest extracted"
    cells.write_text("* lna_ota, extracted by Magic\n.subckt lna_ota a b\n.ends\n"
                     "* lna_core, extracted by Magic\n.subckt lna_core a b\n.ends\n")
    assert run_report.netlist_note(cells) == "every block extracted"


def test_netlist_without_heads_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt lna_core a b\n.ends\n")
    with pytest.raises(MeasureError, match="no cell is headed"):
        run_report.netlist_note(cells)
    with pytest.raises(MeasureError, match="no such file"):
        run_report.netlist_note(tmp_path / "missing.spice")


def test_netlist_names_the_macro_and_a_lone_leaf(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* weilna_core, extracted by Magic\n.subckt weilna_core a b\n.ends\n")
    assert run_report.netlist_note(cells) == "macro weilna_core extracted"
    cells.write_text("* lna_clamp, extracted by Magic\n.subckt lna_clamp a b\n.ends\n")
    assert run_report.netlist_note(cells) == "lna_clamp extracted"
    cells.write_text("* weilna_core\n.subckt weilna_core a b\n.ends\n")
    assert run_report.netlist_note(cells) == "schematic weilna_core, the rest extracted"


def test_bench_notes_of_a_run(tmp_path):
    for bench, head in (("sp", "weilna_core"), ("clamp_dc", "lna_clamp")):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* {head}, extracted by Magic\n.subckt {head} a b\n.ends\n")
    assert run_report.bench_notes(tmp_path) == {"clamp_dc": "lna_clamp extracted",
                                                "sp": "macro weilna_core extracted"}
    assert run_report.bench_note(tmp_path, "sp") == "macro weilna_core extracted"
    with pytest.raises(MeasureError, match="has no noise bench"):
        run_report.bench_note(tmp_path, "noise")
    (tmp_path / "spec" / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no run holds a cells.spice"):
        run_report.bench_notes(tmp_path)
    with pytest.raises(MeasureError, match="no bench folders"):
        run_report.bench_notes(tmp_path / "missing")
