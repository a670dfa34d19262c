"""Tests of the model bench's own steps."""

import pytest

from weilna import MeasureError, model_bench


def test_outside_signoff_fails(module, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    result = module("model_bench")
    assert result.returncode == 1
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in result.stderr
    assert result.stdout == ""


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
