"""Tests of the mode-change figures."""

import numpy as np
import pytest

from weilna import MeasureError
from weilna.mode import NAMES, main, mode_figures

LP_UP, LP_DOWN, SLEEP1, LP_ASLEEP, WAKE1 = 8e-6, 16e-6, 24e-6, 27e-6, 30e-6
SLEEP2, WAKE2, SLEEP3, WAKE3, END = 38e-6, 42e-6, 50e-6, 53e-6, 61e-6
NORMAL, HALF = 680e-6, 340e-6


def settle(start_value, final, tau):
    """Time for an exponential from start_value to come within 2 % of final."""
    return tau * np.log(abs(start_value - final) / (0.02 * final))


def record(taus=(0.5e-6,) * 6, finals=(NORMAL, HALF, NORMAL, HALF, NORMAL, HALF), peak=0.41, lp_asleep=True):
    """A run through every change of the mode bench, on 10 ns steps.

    A span after an lp edge starts from the last current, and a span after a wake from zero.
    """
    time = np.arange(0.0, END + 5e-9, 10e-9)
    pd_level = np.where(((time >= SLEEP1) & (time < WAKE1)) | ((time >= SLEEP2) & (time < WAKE2))
                        | ((time >= SLEEP3) & (time < WAKE3)), 1.0, 0.0)
    lp_change = LP_ASLEEP if lp_asleep else WAKE1
    lp_level = np.where(((time >= LP_UP) & (time < LP_DOWN)) | ((time >= lp_change) & (time < SLEEP2))
                        | (time >= WAKE3), 1.0, 0.0)

    # core current, each awake span approaching its own final value
    core = np.zeros_like(time)
    spans = [(0.0, LP_UP), (LP_UP, LP_DOWN), (LP_DOWN, SLEEP1), (WAKE1, SLEEP2), (WAKE2, SLEEP3), (WAKE3, END + 1e-9)]
    last = 0.0
    for (start, stop), tau, final, carried in zip(spans, taus, finals, (False, True, True, False, False, False)):
        inside = (time >= start) & (time < stop)
        begin = last if carried else 0.0
        core[inside] = final + (begin - final) * np.exp(-(time[inside] - start) / tau)
        last = core[inside][-1]

    vbs = np.where(pd_level > 0.5, 0.0, 0.1)
    vbs[np.argmin(np.abs(time - 33e-6))] = peak
    return {"time": time, "core": core, "vbs": vbs, "supply": np.full_like(time, 0.5e-3),
            "pd_level": pd_level, "lp_level": lp_level}


def write(path, data):
    rows = np.column_stack([data[name] for name in NAMES])
    path.write_text(" " + " ".join(NAMES) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n"
                                                          for row in rows))


def test_settled_record_gives_the_known_times():
    figures = mode_figures(record())
    # slowest change is a wake from zero, ln(50) time constants
    assert figures["mode_change_us"] == pytest.approx(0.5 * np.log(50), rel=0.01)
    assert figures["mode_current_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["normal_core_ua"] == pytest.approx(680, rel=1e-6)
    assert figures["half_power_core_ua"] == pytest.approx(340, rel=1e-6)
    assert figures["mode_vbs_v"] == pytest.approx(0.41)


def test_slowest_change_is_picked_in_either_position():
    slow_lp_rise = mode_figures(record(taus=(0.5e-6, 0.9e-6, 0.5e-6, 0.5e-6, 0.5e-6, 0.5e-6)))
    assert slow_lp_rise["mode_change_us"] == pytest.approx(1e6 * settle(NORMAL, HALF, 0.9e-6), rel=0.01)
    slow_last_wake = mode_figures(record(taus=(0.5e-6, 0.5e-6, 0.5e-6, 0.5e-6, 0.5e-6, 0.8e-6)))
    assert slow_last_wake["mode_change_us"] == pytest.approx(1e6 * settle(0, HALF, 0.8e-6), rel=0.01)


def test_largest_current_error_keeps_its_sign_in_either_order():
    low_half = mode_figures(record(finals=(NORMAL, HALF, NORMAL * 1.01, HALF * 0.985, NORMAL, HALF)))
    assert low_half["mode_current_error_pct"] == pytest.approx(-1.5, abs=1e-3)
    high_normal = mode_figures(record(finals=(NORMAL, HALF, NORMAL, HALF * 0.99, NORMAL * 1.03, HALF)))
    assert high_normal["mode_current_error_pct"] == pytest.approx(3.0, abs=1e-3)


def test_unsettled_change_counts_its_whole_span():
    figures = mode_figures(record(taus=(0.5e-6, 0.5e-6, 0.5e-6, 0.5e-6, 20e-6, 0.5e-6)))
    assert figures["mode_change_us"] == pytest.approx(8.0, rel=0.01)


def test_run_without_a_change_asleep_fails():
    with pytest.raises(MeasureError, match="asleep"):
        mode_figures(record(lp_asleep=False))


def test_run_that_starts_asleep_fails():
    data = record()
    data["pd_level"][:100] = 1.0
    with pytest.raises(MeasureError):
        mode_figures(data)


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path / "mode.txt", record())
    assert main([str(tmp_path)]) == 0
    assert "mode_change_us = " in capsys.readouterr().out


def test_missing_and_garbled_records_fail(tmp_path):
    assert main([str(tmp_path)]) == 1
    (tmp_path / "mode.txt").write_text(" time core vbs\n 0 1 x\n")
    assert main([str(tmp_path)]) == 1
