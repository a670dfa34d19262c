"""Tests of the model's parameter fit."""

import numpy as np
import pytest
import skrf

from weilna import MeasureError, model_fit
from weilna.tone import tone_amplitude

FREQUENCY = np.linspace(2.400e9, 2.4835e9, 168)
KNOWN = model_fit.ModelParameters(
    r_in=42.0, l_in=9.4e-9, c_in=470e-15, gm=10.5e-3, a3=8.5, r_tank=1100.0, l_tank=9.0e-9,
    c_tank=95e-15, c1=325e-15, c2=450e-15, en=0.87e-9, in_=12.4e-12)
LOAD = 100e-15


def synthetic_s(parameters, frequency=FREQUENCY, load=LOAD, z0=50.0):
    """S-parameters of the model's circuit through its admittance matrix, apart from model_fit."""
    p = parameters
    omega = 2 * np.pi * frequency
    series = p.r_in + 1j * omega * p.l_in + 1 / (1j * omega * p.c_in)
    tank = 1 / p.r_tank + 1j * omega * (p.c_tank + load) + 1 / (1j * omega * p.l_tank)
    tap = 1j * omega * p.c1

    y = np.zeros((frequency.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / series
    tank_per_volt = -p.gm / (1j * omega * p.c_in * series) / (tank + tap)
    y[:, 1, 0] = -tap * tank_per_volt
    y[:, 1, 1] = 1j * omega * p.c2 + tap * tank / (tap + tank)
    identity = np.eye(2)
    return np.array([(identity - z0 * matrix) @ np.linalg.inv(identity + z0 * matrix) for matrix in y])


def test_two_port_recovered():
    s = synthetic_s(KNOWN)
    r_in, l_in, c_in = model_fit.input_network(FREQUENCY, s[:, 0, 0])
    r_tank, l_tank, c_loaded = model_fit.tank_network(FREQUENCY, s[:, 1, 1], KNOWN.c1, KNOWN.c2)
    assert (r_in, l_in, c_in) == pytest.approx((KNOWN.r_in, KNOWN.l_in, KNOWN.c_in), rel=0.01)
    assert (r_tank, l_tank, c_loaded) == pytest.approx((KNOWN.r_tank, KNOWN.l_tank, KNOWN.c_tank + LOAD), rel=0.01)

    guess = KNOWN._replace(gm=1.0, r_in=r_in, l_in=l_in, c_in=c_in, r_tank=r_tank, l_tank=l_tank,
                           c_tank=c_loaded - LOAD)
    assert model_fit.transconductance(FREQUENCY, s[:, 1, 0], guess, LOAD) == pytest.approx(KNOWN.gm, rel=0.01)


def test_model_s21_matches_admittance_form():
    s = synthetic_s(KNOWN)
    assert np.allclose(model_fit.model_s21(FREQUENCY, KNOWN, LOAD), s[:, 1, 0], rtol=1e-9)


def test_wrong_tap_is_seen_in_the_tank():
    s = synthetic_s(KNOWN)
    _, _, c_loaded = model_fit.tank_network(FREQUENCY, s[:, 1, 1], 2 * KNOWN.c1, KNOWN.c2)
    assert abs(c_loaded / (KNOWN.c_tank + LOAD) - 1) > 0.05


def test_card_names_every_parameter():
    card = KNOWN.card("weilna")
    assert card.startswith(".model weilna weilna_model r_in=42 l_in=9.4e-09 c_in=4.7e-13 gm=0.0105 a3=8.5 ")
    assert card.endswith(" en=8.7e-10 in=1.24e-11")


@pytest.mark.parametrize("voltage, current", [(0.87e-9, 12.4e-12), (1.5e-9, 2e-12)])
def test_noise_sources_recovered(voltage, current):
    resistances = np.array([50.0, 100.0])
    noise = np.sqrt(voltage**2 + (current * resistances) ** 2)
    assert model_fit.noise_sources(resistances, noise) == pytest.approx((voltage, current), rel=1e-6)
    assert model_fit.noise_sources(resistances[::-1], noise[::-1]) == pytest.approx((voltage, current), rel=1e-6)


@pytest.mark.parametrize(
    "resistances, noise, message",
    [
        ([50.0], [1e-9], "two or more"),
        ([50.0, 50.0], [1e-9, 1.1e-9], "differ"),
        ([50.0, 100.0], [1e-9, float("nan")], "finite"),
        ([50.0, 100.0], [1.5e-9, 1.0e-9], "correlated"),
    ],
)
def test_noise_sources_refuse(resistances, noise, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.noise_sources(resistances, noise)


def single_tone_gains(a3, gate_gain, levels_dbm):
    """Transducer-like gain in dB of a memoryless cubic after a linear gate gain, read from records."""
    frequency = 2.44e9
    time = np.arange(0, 20 / frequency, 1 / (200 * frequency))
    gains = []
    for level in levels_dbm:
        amplitude = np.sqrt(8 * 50 * 10 ** ((level - 30) / 10))
        gate = gate_gain * amplitude * np.cos(2 * np.pi * frequency * time)
        output = 0.02 * (gate + a3 * gate**3)
        measured = tone_amplitude(time, output, frequency, 0.0, 20)
        gains.append(20 * np.log10(measured / amplitude))
    return gains


LEVELS = [-50, -44, -38, -34, -31, -28]


@pytest.mark.parametrize("a3", [8.5, -8.5, 2.0])
def test_cubic_recovered_with_its_sign(a3):
    curvature = model_fit.gain_curvature(LEVELS, single_tone_gains(a3, 2.0, LEVELS))
    assert model_fit.cubic_coefficient(curvature, 2.0) == pytest.approx(a3, rel=0.01)
    assert curvature == pytest.approx(0.75 * a3 * 4.0, rel=0.01)


def test_cubic_levels_in_any_order():
    gains = single_tone_gains(-8.5, 2.0, LEVELS)
    forward = model_fit.gain_curvature(LEVELS, gains)
    assert model_fit.gain_curvature(LEVELS[::-1], gains[::-1]) == pytest.approx(forward, rel=1e-9)


def test_curvature_intercept():
    # c = 25 /V^2 puts the intercept at 1/25 V^2 open circuit, 1e-4 W available, -10 dBm
    assert model_fit.curvature_intercept_dbm(25.0) == pytest.approx(-10.0, abs=1e-9)
    assert model_fit.curvature_intercept_dbm(-25.0) == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize(
    "levels, gains, message",
    [
        ([-50, -40], [11.0, 11.1], "at least 3"),
        ([-50, -40, -40], [11.0, 11.1, 11.2], "twice"),
        ([-50, -40, -30], [11.0, float("nan"), 11.2], "finite"),
        ([-50, -40, -30], [11.0, 11.1], "equal length"),
    ],
)
def test_curvature_refuses(levels, gains, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.gain_curvature(levels, gains)


@pytest.mark.parametrize(
    "frequency, values, message",
    [
        (FREQUENCY[:2], np.full(2, 0.1 + 0j), "at least 3"),
        (FREQUENCY[::-1], np.full(FREQUENCY.size, 0.1 + 0j), "increase"),
        (FREQUENCY, np.full(FREQUENCY.size - 1, 0.1 + 0j), "equal length"),
        (FREQUENCY, np.full(FREQUENCY.size, np.nan + 0j), "finite"),
    ],
)
def test_sweeps_refused(frequency, values, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.input_network(frequency, values)


def test_no_series_network_in_a_shunt_capacitor():
    omega = 2 * np.pi * FREQUENCY
    admittance = 1 / 50 + 1j * omega * 1e-12
    s11 = (1 - 50 * admittance) / (1 + 50 * admittance)
    with pytest.raises(MeasureError, match="no series R, L and C"):
        model_fit.input_network(FREQUENCY, s11)


def test_s21_error_picks_the_greatest_either_way():
    from weilna.model_bench import s21_error_db

    grid = np.linspace(2.3e9, 2.6e9, 601)
    base = np.full(grid.size, 3.0 + 0j)
    shifted = base.copy()
    inside = (grid >= 2.4e9) & (grid <= 2.4835e9)
    first, last = np.flatnonzero(inside)[[0, -1]]
    shifted[first] *= 10 ** (0.3 / 20)
    shifted[last] *= 10 ** (-0.7 / 20)
    shifted[~inside] *= 10 ** (5 / 20)

    def network(s21):
        s = np.zeros((grid.size, 2, 2), dtype=complex)
        s[:, 1, 0] = s21
        return skrf.Network(frequency=skrf.Frequency.from_f(grid, unit="Hz"), s=s, z0=50)

    assert s21_error_db(network(base), network(shifted)) == pytest.approx(0.7, abs=1e-9)
    assert s21_error_db(network(shifted), network(base)) == pytest.approx(0.7, abs=1e-9)
    with pytest.raises(MeasureError, match="different grids"):
        s21_error_db(network(base)[0:300], network(base)[1:301])
