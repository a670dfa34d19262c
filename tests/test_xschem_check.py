"""Tests of the parsing in scripts/xschem_check.py, on a netlist and a log of the example."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("xschem_check", ROOT / "scripts" / "xschem_check.py")
xschem_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(xschem_check)
CheckError = xschem_check.CheckError

PINS = ["rf_in", "rf_out", "mix_out", "iref", "pd", "lp", "vdd", "vss"]


def test_subcircuit_pins_of_the_top_cell():
    assert xschem_check.subckt_pins((ROOT / "cells" / "weilna.spice").read_text()) == PINS


def test_subcircuit_pins_with_continuation_and_parameters():
    text = "* top\n.SUBCKT Weilna rf_in rf_out\n+ mix_out iref pd lp vdd vss gain=2\nr1 a b 1\n.ends\n"
    assert xschem_check.subckt_pins(text) == PINS
    with pytest.raises(CheckError):
        xschem_check.subckt_pins(".subckt other a b\n.ends\n")


def test_instance_line_of_the_example_matches():
    tokens = xschem_check.instance_tokens((CASES / "xschem_example.spice").read_text())
    assert tokens == ["x1", *PINS, "weilna"]
    assert xschem_check.pin_order_error(tokens, PINS) is None


def test_swapped_pins_are_named():
    tokens = ["x1", "rf_out", "rf_in", "mix_out", "iref", "pd", "lp", "vdd", "vss", "weilna"]
    error = xschem_check.pin_order_error(tokens, PINS)
    assert "position 1: rf_out where the subcircuit has rf_in" in error
    assert "position 2: rf_in" in error
    assert "position 3" not in error
    assert "nets" in xschem_check.pin_order_error(["x1", *PINS[:-1], "weilna"], PINS)
    assert "subcircuit name" in xschem_check.pin_order_error(["x1", *PINS, "other"], PINS)


def test_missing_or_repeated_instance_fails():
    with pytest.raises(CheckError):
        xschem_check.instance_tokens("** x1 - weilna IS MISSING\nvdd vdd 0 1.2\n")
    with pytest.raises(CheckError):
        xschem_check.instance_tokens("x1 a b weilna\nX1 c d weilna\n")


def test_figures_of_the_example_log():
    figures = xschem_check.parse_figures((CASES / "xschem_example.log").read_text())
    assert figures == pytest.approx(
        {"supply_current_ma": 0.883618, "vss_current_ma": 0.883618, "s21_db": 11.0203, "s11_db": -10.0694})
    lines, met = xschem_check.judge(figures)
    assert met
    assert lines[0] == "supply current: 0.8836 mA (0.801 to 0.979 mA) met"


@pytest.mark.parametrize("line", [
    "weilna_example: s21_db 11.0203dB",
    "weilna_example: s21_db",
    "weilna_example: s21_db 11.14 12.0",
    "weilna_example: s21_db nan",
    "weilna_example: s21_db inf",
])
def test_garbled_figure_fails(line):
    log = (CASES / "xschem_example.log").read_text().replace("weilna_example: s21_db 11.0203", line)
    with pytest.raises(CheckError):
        xschem_check.parse_figures(log)


def test_missing_or_repeated_figure_fails():
    log = (CASES / "xschem_example.log").read_text()
    with pytest.raises(CheckError, match="no s21_db"):
        xschem_check.parse_figures(log.replace("weilna_example: s21_db 11.0203\n", ""))
    with pytest.raises(CheckError, match="twice"):
        xschem_check.parse_figures(log + "weilna_example: s11_db -11.7\n")


def test_figures_off_the_ip_fail():
    good = {"supply_current_ma": 0.885, "vss_current_ma": 0.885, "s21_db": 11.1, "s11_db": -11.7}
    for name, value in [("supply_current_ma", 0.79), ("supply_current_ma", 0.99), ("vss_current_ma", 0.0),
                        ("s21_db", 7.9), ("s11_db", -7.9)]:
        lines, met = xschem_check.judge(dict(good, **{name: value}))
        assert not met, name
        assert sum("FAILED" in line for line in lines) >= 1


def test_ngspice_error_lines_are_caught():
    assert xschem_check.NGSPICE_ERROR.search("Error: unknown subckt: x1 rf_in weilna")
    assert xschem_check.NGSPICE_ERROR.search("Could not find include file ../../cells/weilna.spice")
    clean = (CASES / "xschem_example.log").read_text()
    assert not any(xschem_check.NGSPICE_ERROR.search(line) for line in clean.splitlines())
