"""Tests of the sleep-input figures: mean supply current and body-source peak under a tone."""

import math

import numpy as np
import pytest

from weilna import MeasureError
from weilna.sleep_input import available_dbm, bench_parts, read_sleep_input, sleep_figures

FREQUENCY = 2.44e9
WINDOW = 100e-9
# 12 uA of DC and the half-wave of 40 uA of the tone, under 300 uA of tone that averages out
MEAN = 12e-6 + 40e-6 / math.pi
PEAK = 0.35


def record(end=250e-9, drift=0.0, amplitude=0.2, seed=5):
    """A record on uneven steps near 1/200 of a period, with known mean supply current and peak.

    The supply current sits under a tone 25 times its mean, so a window of broken periods or a
    plain average over uneven steps reads it wrongly. ``drift`` adds a ramp of that many amperes
    over the record.
    """
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(end * FREQUENCY * 200)) / (200 * FREQUENCY)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < end], end)
    phase = 2 * np.pi * FREQUENCY * time
    supply = 12e-6 + 300e-6 * np.sin(phase + 0.3) + 40e-6 * np.maximum(np.sin(phase), 0) + drift * time / end
    return {
        "time": time,
        "emf": amplitude * np.sin(phase),
        "vdd_branch": -supply,
        "body": 0.05 + 0.2 * np.cos(phase),
        "src": -0.1 * np.cos(phase),
    }


def figures(data, window=WINDOW):
    return sleep_figures(data["time"], data["emf"], data["vdd_branch"], data["body"], data["src"], FREQUENCY, window)


def write(path, data, names=("time", "emf", "vdd_branch", "body", "src")):
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" " + " ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n"
                                                            for row in rows))
    return path


def test_known_answer():
    result = figures(record())
    assert result.supply_a == pytest.approx(MEAN, rel=1e-3)
    assert result.vbs_peak_v == pytest.approx(PEAK, abs=1e-3)
    assert result.input_dbm == pytest.approx(-10, abs=0.01)
    assert result.periods == 244
    assert result.stop_s == pytest.approx(250e-9)


def test_signs():
    # the supply delivers while ngspice's branch current is negative; the bias is body minus source
    data = record()
    data["vdd_branch"] = -data["vdd_branch"]
    assert figures(data).supply_a == pytest.approx(-MEAN, rel=1e-3)
    data = record()
    data["body"], data["src"] = data["src"], data["body"]
    assert figures(data).vbs_peak_v == pytest.approx(0.25, abs=1e-3)


def test_window_of_whole_periods():
    # a window of 100.9 ns is read over the 246 whole periods it holds, not over a broken one
    result = figures(record(), window=100.9e-9)
    assert result.periods == 246
    assert result.supply_a == pytest.approx(MEAN, rel=1e-3)


@pytest.mark.parametrize("dbm", [-20, 0, 6])
def test_available_level(dbm):
    amplitude = 2 * math.sqrt(2 * 50 * 10 ** ((dbm - 30) / 10))
    assert available_dbm(amplitude) == pytest.approx(dbm, abs=1e-9)
    assert figures(record(amplitude=amplitude)).input_dbm == pytest.approx(dbm, abs=0.01)


def test_unsettled_current_fails():
    # 3 uA over 250 ns moves the mean by 1.2 uA, 5%, from one 100 ns window to the one before
    with pytest.raises(MeasureError, match="not settled"):
        figures(record(drift=3e-6))
    assert figures(record(drift=0.3e-6)).supply_a == pytest.approx(MEAN + 0.3e-6 * 0.8, rel=1e-3)


def test_record_shorter_than_two_windows_fails():
    with pytest.raises(MeasureError, match="shorter than twice 244 periods"):
        figures(record(end=180e-9))
    with pytest.raises(MeasureError, match="no whole period"):
        figures(record(), window=0.3e-9)


def test_read_holds_the_level(tmp_path):
    path = write(tmp_path / "sleep_input.txt", record())
    assert read_sleep_input(path, FREQUENCY, WINDOW, -10).supply_a == pytest.approx(MEAN, rel=1e-3)
    with pytest.raises(MeasureError, match="reads -10.000 dBm available, not the -4 dBm asked"):
        read_sleep_input(path, FREQUENCY, WINDOW, -4)


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="sleep_input.txt: no such file"):
        read_sleep_input(tmp_path / "sleep_input.txt", FREQUENCY, WINDOW, -10)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace(" src\n", " source\n", 1), "no vector 'src'"),
        (lambda text: text.replace(" vdd_branch ", " supply ", 1), "no vector 'vdd_branch'"),
        (lambda text: "\n".join(text.splitlines()[:1000]) + "\n 1e-9 0.1 -0.2\n", "3 values where the header names 5"),
        (lambda text: text.replace("e-", "x-", 1), "is not a number"),
        (lambda text: text.splitlines()[0] + "\n", "header without data rows"),
        (lambda text: "", "empty"),
    ],
)
def test_garbled_record(tmp_path, edit, message):
    path = write(tmp_path / "sleep_input.txt", record())
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        read_sleep_input(path, FREQUENCY, WINDOW, -10)


def test_truncated_record(tmp_path):
    path = write(tmp_path / "sleep_input.txt", record())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="shorter than twice"):
        read_sleep_input(path, FREQUENCY, WINDOW, -10)


def test_ngspice_record(ngspice):
    folder = ngspice("sleep_input.cir")
    result = read_sleep_input(folder / "sleep_input.txt", FREQUENCY, WINDOW, -10)
    assert result.supply_a == pytest.approx(MEAN, rel=1e-3)
    assert result.vbs_peak_v == pytest.approx(PEAK, abs=1e-3)


RUN_DECK = """\
* run at ff, 1.2 V, 27 C, res high, cap high
.include /opt/pdk/models.spice
.temp 27
.param vdd=1.2
.include cells.spice
.subckt weilna rf_in rf_out mix_out iref pd vdd vss
xlna rf_in rf_out mix_out iref pd vdd vss body body v_rep v_rep body body weilna_probed
.ends weilna
.subckt weilna_probed rf_in rf_out mix_out iref pd vdd vss ota_out body ota_inn v_rep clamp_body core_body
xbias iref pd vgb vg vcas pbias v_set i_rep v_rep body vdd vss lna_bias
.ends weilna_probed
.subckt wire_bias iref pd vss
cpd pd vss 10f
.ends wire_bias
.param t_wake1=8u
vdd vdd 0 {vdd}
xdut rf_in rf_out mix_out iref pd vdd 0 body body v_rep v_rep body body weilna_probed
.end
"""


def test_bench_parts(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(RUN_DECK)
    header, top = bench_parts(path)
    assert header.splitlines() == RUN_DECK.splitlines()[:4]
    assert top.splitlines()[0].startswith(".subckt weilna ")
    assert top.splitlines()[-1] == ".ends wire_bias"
    assert "xdut" not in top and "t_wake1" not in top


@pytest.mark.parametrize(
    "old, new, message",
    [
        (".include cells.spice\n", "", "holds 0 lines '.include cells.spice'"),
        (".temp 27\n", "", "no .temp"),
        (".param vdd=1.2\n", "", "no .param vdd"),
        (".ends wire_bias\n", "", "has no .ends"),
        ("weilna_probed rf_in rf_out mix_out iref pd vdd vss ota_out", "probed rf_in rf_out mix_out iref pd vdd vss ota_out",
         "no subcircuit weilna_probed"),
    ],
)
def test_bench_parts_of_a_broken_deck(tmp_path, old, new, message):
    path = tmp_path / "run.sp"
    assert old in RUN_DECK
    path.write_text(RUN_DECK.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        bench_parts(path)
