"""Tests of the sign-off run's netlist notes."""

import pytest

from weilna import MeasureError, run_report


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
    cells.write_text("* The cells of bench touchstone\n* weilna_core\n.subckt lna_core a b\n.ends\n"
                     "* coils\n.subckt weilna_core a b\nxcore a b lna_core\n.ends\n")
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
