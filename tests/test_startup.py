"""Tests of the power-on figures."""

import numpy as np
import pytest

from weilna import MeasureError
from weilna.startup import load_runs, startup_figures

CORE = 680e-6
SUPPLY = 0.8e-3
BAND = np.log(50)
STOPS = {"reference": 30e-6, "late": 35e-6, "fast": 30e-6, "missing": 30e-6}
STARTS = {"reference": 0.0, "late": 5e-6, "fast": 0.0, "missing": 0.0}
JUNCTION = 12e-9


def power_on(run, tau, final=CORE, supply=SUPPLY, peak=None, peak_time=3e-6, surge=None, surge_time=2e-6):
    """Core current rising exponentially from the run's start, on uneven steps near 10 ns."""
    start, stop = STARTS[run], STOPS[run]
    steps = np.random.default_rng(len(run)).uniform(5e-9, 15e-9, int(stop / 10e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.unique(np.concatenate((time[time < stop], [start, peak_time, surge_time, stop])))
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)

    # settle the body-source bias at 30 mV, with an optional bump that peaks on a sample
    vbs = 0.03 * rise
    if peak is not None:
        bump = np.maximum(0.0, 1 - np.abs(time - peak_time) / 1e-6)
        vbs = (1 - bump) * vbs + bump * peak

    # settle the supply current, with an optional surge of 1 us that peaks on a sample
    drawn = supply * rise
    if surge is not None:
        bump = np.maximum(0.0, 1 - np.abs(time - surge_time) / 0.5e-6)
        drawn = (1 - bump) * drawn + bump * surge
    data = {"time": time, "core": final * rise, "vbs": vbs, "supply": drawn}
    if run == "reference":
        data["junction"] = JUNCTION * rise
    return data


def write_runs(folder, runs):
    for run, data in runs.items():
        names = [name for name in ("time", "core", "vbs", "supply", "junction") if name in data]
        rows = np.column_stack([data[name] for name in names])
        text = " " + " ".join(names) + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows)
        (folder / f"startup_{run}.txt").write_text(text)


def four_runs(taus=None, peaks=None, late_final=CORE, surges=None):
    taus = {"reference": 1e-6, "late": 0.5e-6, "fast": 0.25e-6, **(taus or {})}
    peaks = peaks or {}
    surges = surges or {}
    return {
        "reference": power_on("reference", taus["reference"], peak=peaks.get("reference"),
                              surge=surges.get("reference")),
        "late": power_on("late", taus["late"], final=late_final, supply=0.9e-3, peak=peaks.get("late"),
                         surge=surges.get("late"), surge_time=7e-6),
        "fast": power_on("fast", taus["fast"], supply=0.7e-3, peak=peaks.get("fast"), surge=surges.get("fast")),
        "missing": power_on("missing", 0.1e-6, final=2e-9, supply=1e-6, peak=peaks.get("missing"),
                            surge=surges.get("missing")),
    }


def test_reference_figures(tmp_path):
    write_runs(tmp_path, four_runs())
    figures = startup_figures(load_runs(tmp_path), 1.2)
    assert list(figures) == ["vbs_peak_v", "settle_us", "core_ua", "power_mw", "junction_na", "supply_peak_ma"]
    assert figures["core_ua"] == pytest.approx(680.0, rel=1e-6)
    assert figures["junction_na"] == pytest.approx(12.0, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(1.2 * 0.8, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(BAND * 1.0, rel=1e-3)
    assert figures["vbs_peak_v"] == pytest.approx(0.03, rel=1e-6)

    # with no surge the late run's settled 0.9 mA is the peak
    assert figures["supply_peak_ma"] == pytest.approx(0.9, rel=1e-6)


def test_supply_surge(tmp_path, capsys):
    write_runs(tmp_path, four_runs(surges={"reference": 2.1e-3}))
    assert startup_figures(load_runs(tmp_path), 1.2)["supply_peak_ma"] == pytest.approx(2.1, rel=1e-6)
    assert "supply peaks at 2.1 mA in run reference" in capsys.readouterr().err


@pytest.mark.parametrize("high, low", [("late", "fast"), ("fast", "late")])
def test_supply_peak_of_every_run(tmp_path, capsys, high, low):
    write_runs(tmp_path, four_runs(surges={high: 2.4e-3, low: 1.9e-3}))
    assert startup_figures(load_runs(tmp_path), 1.2)["supply_peak_ma"] == pytest.approx(2.4, rel=1e-6)
    assert f"in run {high}" in capsys.readouterr().err


def test_supply_sign_swapped(tmp_path):
    # a supply current read into vdd, as i(vdd) is, settles negative and must not pass as a small peak
    runs = four_runs(surges={"reference": 2.1e-3})
    for data in runs.values():
        data["supply"] = -data["supply"]
    write_runs(tmp_path, runs)
    with pytest.raises(MeasureError, match="not one drawn from vdd"):
        startup_figures(load_runs(tmp_path), 1.2)


def test_power_scales_with_vdd(tmp_path):
    write_runs(tmp_path, four_runs())
    assert startup_figures(load_runs(tmp_path), 1.8)["power_mw"] == pytest.approx(1.8 * 0.8, rel=1e-6)


@pytest.mark.parametrize(
    "taus, slowest",
    [
        ({"late": 2e-6, "fast": 0.5e-6}, "late"),
        ({"late": 0.5e-6, "fast": 2e-6}, "fast"),
        ({"reference": 2e-6, "late": 0.5e-6, "fast": 1e-6}, "reference"),
    ],
)
def test_slowest_timed_run(tmp_path, capsys, taus, slowest):
    # time the late run from its 5 us start, where a 2 us constant gives the fast run's figure
    write_runs(tmp_path, four_runs(taus))
    figures = startup_figures(load_runs(tmp_path), 1.2)
    assert figures["settle_us"] == pytest.approx(BAND * 2.0, rel=1e-3)
    assert f"slowest run is {slowest}" in capsys.readouterr().err


def test_dead_late_run(tmp_path, capsys):
    # stop the late run 10 % short of the reference current, which counts as its 30 us after the start
    write_runs(tmp_path, four_runs(late_final=0.9 * CORE))
    figures = startup_figures(load_runs(tmp_path), 1.2)
    assert figures["settle_us"] == pytest.approx(30.0, rel=1e-9)
    assert figures["core_ua"] == pytest.approx(680.0, rel=1e-6)
    error = capsys.readouterr().err
    assert "run late never settles" in error
    assert "slowest run is late" in error


@pytest.mark.parametrize("high, low", [("late", "missing"), ("missing", "late")])
def test_vbs_peak_of_every_run(tmp_path, high, low):
    write_runs(tmp_path, four_runs(peaks={high: 0.31, low: 0.22}))
    assert startup_figures(load_runs(tmp_path), 1.2)["vbs_peak_v"] == pytest.approx(0.31, rel=1e-9)


def test_cli(tmp_path, module):
    write_runs(tmp_path, four_runs(taus={"late": 2e-6}, peaks={"fast": 0.25}, surges={"late": 2.3e-3}))
    result = module("startup", tmp_path, "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(figures) == ["vbs_peak_v", "settle_us", "core_ua", "power_mw", "junction_na", "supply_peak_ma"]
    assert figures["supply_peak_ma"] == pytest.approx(2.3, rel=1e-5)
    assert figures["vbs_peak_v"] == pytest.approx(0.25, rel=1e-5)
    assert figures["junction_na"] == pytest.approx(12.0, rel=1e-5)
    assert figures["settle_us"] == pytest.approx(BAND * 2.0, rel=1e-3)
    assert figures["core_ua"] == pytest.approx(680.0, rel=1e-5)
    assert figures["power_mw"] == pytest.approx(0.96, rel=1e-5)


def test_cli_missing_file(tmp_path, module):
    write_runs(tmp_path, four_runs())
    (tmp_path / "startup_missing.txt").unlink()
    result = module("startup", tmp_path, "--vdd", "1.2")
    assert result.returncode == 1
    assert "startup_missing.txt: no such file" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize(
    "text, message",
    [
        (" time core supply\n 0 0 0\n 1e-6 1e-4 1e-4\n", "no vector 'vbs'"),
        (" time core vbs\n 0 0 0\n 1e-6 1e-4 0.03\n", "no vector 'supply'"),
        (" time core vbs supply\n 0 0 0 0\n 1e-6 1e-4 0.0x3 1e-4\n", "'0.0x3' is not a number"),
        (" time core vbs supply\n 0 0 0 0\n 1e-6 1e-4 1e-4\n", "3 values where the header names 4"),
        ("", "empty"),
    ],
)
def test_garbled_file(tmp_path, text, message):
    write_runs(tmp_path, four_runs())
    (tmp_path / "startup_late.txt").write_text(text)
    with pytest.raises(MeasureError, match="startup_late.txt") as caught:
        load_runs(tmp_path)
    assert message in str(caught.value)


def test_bad_runs():
    runs = four_runs()

    # check a missing timed run, a dead reference and a bad supply voltage
    with pytest.raises(MeasureError, match="runs missing: fast"):
        startup_figures({run: data for run, data in runs.items() if run != "fast"}, 1.2)
    with pytest.raises(MeasureError, match="core current of 0"):
        startup_figures({**runs, "reference": power_on("reference", 1e-6, final=0.0)}, 1.2)
    with pytest.raises(MeasureError, match="not positive"):
        startup_figures(runs, 0.0)


@pytest.mark.parametrize("run", ["late", "fast"])
def test_run_that_starts_on_fails(tmp_path, run):
    # a run whose core current is already at its final value at time zero was not a power-on
    runs = four_runs()
    runs[run]["core"] = np.full_like(runs[run]["time"], CORE)
    write_runs(tmp_path, runs)
    with pytest.raises(MeasureError, match=f"run {run} starts with"):
        startup_figures(load_runs(tmp_path), 1.2)


def test_junction_sign(tmp_path):
    # a current out of the body pin reads negative
    runs = four_runs()
    runs["reference"]["junction"] = -runs["reference"]["junction"]
    write_runs(tmp_path, runs)
    assert startup_figures(load_runs(tmp_path), 1.2)["junction_na"] == pytest.approx(-12.0, rel=1e-6)


def test_junction_missing(tmp_path):
    runs = four_runs()
    del runs["reference"]["junction"]
    write_runs(tmp_path, runs)
    with pytest.raises(MeasureError, match="startup_reference.txt.*no vector 'junction'"):
        load_runs(tmp_path)


def test_junction_reads_zero(tmp_path):
    # a probe that names no device reads zero throughout, which is no reading
    runs = four_runs()
    runs["reference"]["junction"] = np.zeros_like(runs["reference"]["time"])
    write_runs(tmp_path, runs)
    with pytest.raises(MeasureError, match="junction current reads zero"):
        startup_figures(load_runs(tmp_path), 1.2)


def test_cli_junction_missing(tmp_path, module):
    runs = four_runs()
    del runs["reference"]["junction"]
    write_runs(tmp_path, runs)
    result = module("startup", tmp_path, "--vdd", "1.2")
    assert result.returncode == 1
    assert "no vector 'junction'" in result.stderr
    assert result.stdout == ""
