"""Tests of the power-down figures."""

import numpy as np
import pytest

from weilna import MeasureError, wrdata
from weilna.powerdown import NAMES, main, powerdown_figures

WAKE1, SLEEP, TONE, WAKE2, END = 8e-6, 28e-6, 39.5e-6, 40e-6, 60e-6
BAND = np.log(50)


def record(tau1=0.5e-6, tau2=0.5e-6, before=700e-6, after=700e-6, asleep=(0.1e-6, 0.2e-6, 0.3e-6),
           peak=0.41, peak_time=12e-6, body=0.15, surges=(None, None)):
    """A run that wakes, sleeps with a tone at its end, and wakes again, on 10 ns steps."""
    time = np.unique(np.concatenate((np.arange(0.0, END, 10e-9), np.arange(TONE, WAKE2, 20e-12), [END])))
    pd_level = np.where((time < WAKE1) | ((time >= SLEEP) & (time < WAKE2)), 1.0, 0.0)
    tone = np.where((time >= TONE) & (time < WAKE2), 1.0, 0.0)

    # core current rising from each wake, falling at once into sleep
    core = np.zeros_like(time)
    first = (time >= WAKE1) & (time < SLEEP)
    second = time >= WAKE2
    core[first] = before * (1 - np.exp(-(time[first] - WAKE1) / tau1))
    core[second] = after * (1 - np.exp(-(time[second] - WAKE2) / tau2))

    # sleep current per window, the tone window with a ripple of whole periods
    supply = np.where(pd_level > 0.5, asleep[0], 0.8e-3)
    supply[time >= SLEEP] = np.where(pd_level[time >= SLEEP] > 0.5, asleep[1], 0.8e-3)
    supply = np.where(tone > 0.5, asleep[2] + 1e-6 * np.sin(2 * np.pi * 2.44e9 * time), supply)

    # optional supply surge of 1 us, 1 us after each wake, peaking on a sample
    for wake, surge in zip((WAKE1, WAKE2), surges):
        if surge is not None:
            bump = np.maximum(0.0, 1 - np.abs(time - wake - 1e-6) / 0.5e-6)
            supply = (1 - bump) * supply + bump * surge

    # body-source bias with one spike after the first wake and a larger one before it
    vbs = np.where(pd_level > 0.5, 0.0, 0.03)
    vbs[np.argmin(np.abs(time - 0.5e-6))] = 0.6
    vbs[np.argmin(np.abs(time - peak_time))] = peak
    return {"time": time, "core": core, "vbs": vbs, "supply": supply, "body": np.full_like(time, body),
            "headroom": np.full_like(time, 0.4), "pd_level": pd_level, "tone": tone}


def write(path, data):
    rows = np.column_stack([data[name] for name in NAMES])
    path.write_text(" " + " ".join(NAMES) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n"
                                                          for row in rows))


def test_known_figures():
    figures = powerdown_figures(record(before=700e-6, after=693e-6))
    assert figures["wake_us"] == pytest.approx(0.5 * BAND, rel=0.01)
    assert figures["wake_current_error_pct"] == pytest.approx(-1.0, rel=0.01)
    assert figures["pd_supply_ua"] == pytest.approx(0.3, rel=0.01)
    assert figures["wake_body_v"] == pytest.approx(0.15)
    assert figures["wake_vbs_v"] == pytest.approx(0.41)
    assert figures["iref_headroom_v"] == pytest.approx(0.4)
    assert figures["awake_core_ua"] == pytest.approx(700.0, rel=0.01)


def test_wake_supply_peak_without_surge():
    assert powerdown_figures(record())["wake_supply_peak_ma"] == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("surges", [(2.2e-3, 1.7e-3), (1.7e-3, 2.2e-3)])
def test_wake_supply_peak_of_either_wake(capsys, surges):
    assert powerdown_figures(record(surges=surges))["wake_supply_peak_ma"] == pytest.approx(2.2, rel=1e-9)
    draws = [line.split("draws up to ")[1] for line in capsys.readouterr().err.splitlines() if "draws up to" in line]
    assert draws == [f"{surge * 1e3:.4g} mA" for surge in surges]


def test_supply_surge_asleep_is_left_out():
    # a surge 1 us before the first wake lies in the sleep from power-on
    data = record()
    data["supply"][np.argmin(np.abs(data["time"] - (WAKE1 - 1e-6)))] = 5e-3
    assert powerdown_figures(data)["wake_supply_peak_ma"] == pytest.approx(0.8, rel=1e-9)


def test_supply_sign_swapped_fails():
    data = record(surges=(2.2e-3, 1.7e-3))
    data["supply"] = -data["supply"]
    with pytest.raises(MeasureError, match="not one drawn from vdd"):
        powerdown_figures(data)


def test_current_error_sign():
    assert powerdown_figures(record(before=693e-6, after=700e-6))["wake_current_error_pct"] > 0.9


@pytest.mark.parametrize("tau1, tau2", [(1e-6, 0.25e-6), (0.25e-6, 1e-6)])
def test_worst_wake_in_either_order(tau1, tau2):
    assert powerdown_figures(record(tau1=tau1, tau2=tau2))["wake_us"] == pytest.approx(1e-6 * 1e6 * BAND, rel=0.01)


@pytest.mark.parametrize("asleep", [(0.9e-6, 0.2e-6, 0.3e-6), (0.1e-6, 0.9e-6, 0.3e-6), (0.1e-6, 0.2e-6, 0.9e-6)])
def test_sleep_current_is_the_worst_window(asleep):
    assert powerdown_figures(record(asleep=asleep))["pd_supply_ua"] == pytest.approx(0.9, rel=0.01)


def test_peak_before_the_first_wake_is_left_out():
    assert powerdown_figures(record(peak=0.2))["wake_vbs_v"] == pytest.approx(0.2)


def test_wake_that_never_settles_takes_its_window():
    data = record()
    data["core"][(data["time"] >= WAKE2)] = np.linspace(0, 700e-6, np.count_nonzero(data["time"] >= WAKE2))
    assert powerdown_figures(data)["wake_us"] == pytest.approx(20.0, rel=0.01)


def test_run_that_never_wakes_fails():
    data = record()
    data["pd_level"] = np.ones_like(data["time"])
    with pytest.raises(MeasureError, match="expected wake, sleep, wake"):
        powerdown_figures(data)


def test_run_without_the_tone_fails():
    data = record()
    data["tone"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="one tone"):
        powerdown_figures(data)


def test_record_read_back(tmp_path):
    write(tmp_path / "powerdown.txt", record())
    assert powerdown_figures(wrdata.read(tmp_path / "powerdown.txt", NAMES))["pd_supply_ua"] == pytest.approx(0.3, rel=0.01)


def test_missing_record_fails(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_record_without_supply_fails(tmp_path, capsys):
    data = record()
    names = [name for name in NAMES if name != "supply"]
    rows = np.column_stack([data[name] for name in names])
    lines = [" " + " ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (tmp_path / "powerdown.txt").write_text("\n".join(lines) + "\n")
    assert main([str(tmp_path)]) == 1
    assert "no vector 'supply'" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    write(tmp_path / "powerdown.txt", record())
    text = (tmp_path / "powerdown.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "powerdown.txt").write_text("\n".join(text) + "\n")
    assert main([str(tmp_path)]) == 1
    assert "is not a number" in capsys.readouterr().err
