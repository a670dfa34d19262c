"""Tests of the two-tone intercept."""

import math

import numpy as np
import pytest

from weilna import MeasureError
from weilna.intercept import product_slopes, tone_amplitudes, two_tone_intercept

LOW, HIGH = 2.440e9, 2.441e9
WINDOW = 1e-6


def two_tone_record(a3, level_dbm, gate_gain=2.0, end=1.05e-6, mismatch=1.0):
    """Source and output of a memoryless cubic after a linear gate gain, on uneven time steps."""
    steps = np.random.default_rng(3).uniform(0.6, 1.4, int(end * 64 * HIGH)) / (64 * HIGH)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= end]
    amplitude = math.sqrt(8 * 50 * 10 ** ((level_dbm - 30) / 10))
    source = amplitude * (np.cos(2 * np.pi * LOW * time) + mismatch * np.cos(2 * np.pi * HIGH * time + 0.3))
    gate = gate_gain * source
    return time, source, 0.02 * (gate + a3 * gate**3)


def known_intercept_dbm(a3, gate_gain=2.0):
    amplitude_squared = 4 / (3 * abs(a3) * gate_gain**2)
    return 10 * math.log10(amplitude_squared / (8 * 50)) + 30


@pytest.mark.parametrize("a3", [8.5, -8.5, 0.5])
def test_intercept_of_a_known_cubic(a3):
    time, source, output = two_tone_record(a3, -40)
    result = two_tone_intercept(time, source, output, LOW, HIGH, 40e-9, WINDOW)
    assert result.input_dbm == pytest.approx(-40, abs=0.01)
    assert result.iip3_dbm == pytest.approx(known_intercept_dbm(a3), abs=0.1)


def test_products_grow_three_to_one():
    quiet = two_tone_intercept(*two_tone_record(8.5, -46), LOW, HIGH, 40e-9, WINDOW)
    loud = two_tone_intercept(*two_tone_record(8.5, -40), LOW, HIGH, 40e-9, WINDOW)
    assert 20 * math.log10(loud.third_order / quiet.third_order) == pytest.approx(18, abs=0.05)
    assert 20 * math.log10(loud.fundamental / quiet.fundamental) == pytest.approx(6, abs=0.05)


def test_amplitudes_of_known_tones():
    time = np.linspace(0, 1.1e-6, 300001)
    value = 0.5 * np.cos(2 * np.pi * LOW * time) + 1e-3 * np.sin(2 * np.pi * (2 * LOW - HIGH) * time) + 0.2
    found = tone_amplitudes(time, value, [LOW, HIGH, 2 * LOW - HIGH], 50e-9, WINDOW)
    assert found == pytest.approx([0.5, 0.0, 1e-3], abs=2e-6)


def test_window_past_the_record_fails():
    time, source, output = two_tone_record(8.5, -40, end=0.5e-6)
    with pytest.raises(MeasureError, match="not inside the record"):
        two_tone_intercept(time, source, output, LOW, HIGH, 40e-9, WINDOW)


def test_window_of_broken_periods_fails():
    time, source, output = two_tone_record(8.5, -40)
    with pytest.raises(MeasureError, match="whole periods"):
        two_tone_intercept(time, source, output, LOW, HIGH, 40e-9, 0.9999e-6)


def test_unequal_tones_fail():
    time, source, output = two_tone_record(8.5, -40, mismatch=0.9)
    with pytest.raises(MeasureError, match="differ by more than 0.1 dB"):
        two_tone_intercept(time, source, output, LOW, HIGH, 40e-9, WINDOW)


def test_garbled_record_fails():
    time, source, output = two_tone_record(8.5, -40)
    output[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        two_tone_intercept(time, source, output, LOW, HIGH, 40e-9, WINDOW)
    with pytest.raises(MeasureError, match="equal length"):
        two_tone_intercept(time, source[:-1], output, LOW, HIGH, 40e-9, WINDOW)


def test_linear_output_has_no_products():
    time, source, _ = two_tone_record(0.0, -40)
    with pytest.raises(MeasureError, match="numerical floor"):
        two_tone_intercept(time, source, 3 * source, LOW, HIGH, 40e-9, WINDOW)


def test_slopes_of_a_cubic_and_a_square():
    levels = [-40, -35, -30, -27.5, -20]
    cubic = [3 * level - 20 for level in levels]
    square = [2 * level + 7 for level in levels]
    assert product_slopes(levels, cubic) == pytest.approx([3.0] * 5, abs=1e-9)
    assert product_slopes(levels, square) == pytest.approx([2.0] * 5, abs=1e-9)


def test_slope_follows_a_bend_either_way():
    levels = [-40, -35, -30, -25, -20]
    rising = [-150, -135, -120, -110, -100]
    falling = rising[:2] + [-120, -125, -125]
    assert product_slopes(levels, rising) == pytest.approx([3.0, 3.0, 2.5, 2.0, 2.0])
    assert product_slopes(levels, falling) == pytest.approx([3.0, 3.0, 1.0, -0.5, 0.0])


def test_bad_sweeps_fail():
    with pytest.raises(MeasureError, match="do not increase"):
        product_slopes([-30, -35, -40], [-100, -115, -130])
    with pytest.raises(MeasureError, match="not finite"):
        product_slopes([-40, -35, -30], [-130, float("nan"), -100])
    with pytest.raises(MeasureError, match="equal length"):
        product_slopes([-40, -35, -30], [-130, -115])
    with pytest.raises(MeasureError, match="at least 2"):
        product_slopes([-40], [-130])
