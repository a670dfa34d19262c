"""Tests of the model bench's own steps."""

from pathlib import Path

import pytest

from weilna import MeasureError, model_bench, model_fit

ROOT = Path(__file__).resolve().parents[1]


def test_outside_signoff_fails(module, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    result = module("model_bench")
    assert result.returncode == 1
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER not set" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("value, lp", [(None, False), ("0", False), ("0.0", False), ("1", True), ("1.0", True)])
def test_mode_from_signoff(monkeypatch, value, lp):
    if value is None:
        monkeypatch.delenv("SIGNOFF_LP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_LP", value)
    assert model_bench.low_power() is lp


@pytest.mark.parametrize("value", ["0.5", "high", ""])
def test_garbled_mode_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_LP", value)
    with pytest.raises(MeasureError, match="not 0 or 1"):
        model_bench.low_power()


def write_template(folder, mode_line):
    template = folder / "bench.sp"
    template.write_text(f"* bench\n.include ../cells/weilna.spice\n{mode_line}blp lp 0 v = {{lp}} * v(vdd)\n.end\n")
    return template


def test_deck_in_either_mode(tmp_path):
    print("test_model_bench: a deck with lp low and with lp high")
    template = write_template(tmp_path, ".param lp=0\n")
    arguments = (template, "../cells/weilna.spice", "header.spice", "cells.spice", "top.spice")
    low = model_bench.transistor_deck(*arguments)
    high = model_bench.transistor_deck(*arguments, lp=True)
    assert ".include header.spice\n.include cells.spice\n.include top.spice\n.param lp=0\n" in low
    assert "\n.param lp=1\n" in high and "lp=0" not in high
    assert high.replace(".param lp=1", ".param lp=0") == low


def test_deck_without_mode_line_fails_with_lp_high(tmp_path):
    template = write_template(tmp_path, "")
    arguments = (template, "../cells/weilna.spice", "header.spice", "cells.spice", "top.spice")
    assert ".param lp" not in model_bench.transistor_deck(*arguments)
    with pytest.raises(MeasureError, match="bench.sp: holds no single line '.param lp=0'"):
        model_bench.transistor_deck(*arguments, lp=True)


@pytest.mark.parametrize("deck, include", [("sp.sp", "../cells/weilna.spice"), ("noise.sp", "../cells/weilna.spice"),
                                           ("model/tone.sp", "../../cells/weilna.spice")])
def test_transistor_benches_take_lp_high(deck, include):
    high = model_bench.transistor_deck(ROOT / "benches" / deck, include, "header.spice", "cells.spice", "top.spice",
                                       lp=True)
    assert "\n.param lp=1\n" in high


def test_card_names_corner_and_mode():
    parameters = model_fit.ModelParameters(42.0, 9.4e-9, 470e-15, 5.2e-3, 30.0, 930.0, 8.7e-9, 95e-15,
                                           325e-15, 450e-15, 1.36e-9, 15.9e-12)
    low, high = (model_bench.card_text(parameters, "ss_cold", lp) for lp in (False, True))
    assert low.splitlines()[0] == "* Weilna model card for corner ss_cold, lp low (full power)"
    assert high.splitlines()[0] == "* Weilna model card for corner ss_cold, lp high (half power)"
    assert high.splitlines()[1].startswith(".model weilna weilna_model r_in=42 l_in=9.4e-09 c_in=4.7e-13 gm=0.0052 ")


def test_top_netlist_drops_leaf_includes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in
                               ["weilna_core", "lna_core", "lna_replica", "lna_ota", "lna_bias", "LNA_CLAMP"]))
    top = model_bench.top_netlist(netlist, tmp_path).read_text()
    assert ".include" not in top
    assert ".subckt weilna rf_in rf_out mix_out iref pd lp vdd vss" in top


def test_top_netlist_needs_every_leaf(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_core a b\n.ends\n")
    with pytest.raises(MeasureError, match="holds no subcircuit lna_replica"):
        model_bench.top_netlist(netlist, tmp_path)


def test_tone_levels():
    assert model_bench.tone_levels("tran 1p 1n\nforeach level -50 -44 -28\n  reset\nend\n") == [-50, -44, -28]
    with pytest.raises(MeasureError, match="no 'foreach level' loop"):
        model_bench.tone_levels("tran 1p 1n\n")


def test_missing_tone_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model_bench.tone_gain(tmp_path / "tone-50.txt")


def test_short_tone_record_fails(tmp_path):
    record = tmp_path / "tone-50.txt"
    record.write_text(" time v(source) v(rf_out)\n 0 0 0\n 1e-9 0.001 0.002\n 2e-9 0 0\n")
    with pytest.raises(MeasureError, match="whole periods"):
        model_bench.tone_gain(record)


def test_garbled_tone_record_fails(tmp_path):
    record = tmp_path / "tone-50.txt"
    record.write_text(" time v(source) v(rf_out)\n 0 0 0\n 1e-9 0.001 x\n")
    with pytest.raises(MeasureError, match="'x' is not a number"):
        model_bench.tone_gain(record)
