"""Parameters of the Weilna behavioural model from transistor runs."""

import math
from typing import NamedTuple

import numpy as np

from weilna.errors import MeasureError

REFERENCE = 50.0


class ModelParameters(NamedTuple):
    """The parameters of model/weilna.va, in SI units."""

    r_in: float
    l_in: float
    c_in: float
    gm: float
    a3: float
    r_tank: float
    l_tank: float
    c_tank: float
    c1: float
    c2: float
    en: float
    in_: float

    def card(self, name):
        """A .model card for ngspice."""
        values = self._asdict()
        values["in"] = values.pop("in_")
        fields = " ".join(f"{key}={value:.6g}" for key, value in values.items())
        return f".model {name} weilna_model {fields}"


def _checked_sweep(frequency, values, name):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise MeasureError(f"{name}: frequency and values must be one-dimensional and of equal length")
    if frequency.size < 3:
        raise MeasureError(f"{name}: {frequency.size} frequency points, at least 3 are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name}: values are not finite")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasureError(f"{name}: frequencies must be positive and increase")
    return frequency, values


def _reactance_fit(omega, reactance):
    """Least-squares a and b of reactance = a omega - b / omega."""
    centre = math.sqrt(omega[0] * omega[-1])
    ratio = omega / centre
    basis = np.column_stack((ratio, -1 / ratio))
    (a, b), *_ = np.linalg.lstsq(basis, reactance, rcond=None)
    return a / centre, b * centre


def input_network(frequency, s11, reference=REFERENCE):
    """Series R, L and C that reproduce the input impedance seen through ``s11``."""
    frequency, s11 = _checked_sweep(frequency, s11, "input_network")
    impedance = reference * (1 + s11) / (1 - s11)
    omega = 2 * np.pi * frequency

    # real part, then the reactance of L and C in series
    resistance = float(np.mean(impedance.real))
    inductance, elastance = _reactance_fit(omega, impedance.imag)
    if not (resistance > 0 and inductance > 0 and elastance > 0):
        raise MeasureError(
            f"input_network: no series R, L and C fits (R {resistance:.4g} ohm, L {inductance:.4g} H, "
            f"1/C {elastance:.4g} 1/F)")
    return resistance, float(inductance), float(1 / elastance)


def tank_network(frequency, s22, c1, c2, reference=REFERENCE):
    """Parallel R, L and C of the tank behind the C1 and C2 tap, from ``s22``.

    The returned capacitance holds all that loads the tank node, the mixer's gate included.
    """
    frequency, s22 = _checked_sweep(frequency, s22, "tank_network")
    omega = 2 * np.pi * frequency
    admittance = (1 - s22) / (1 + s22) / reference

    # peel C2, then C1, off the port
    behind_c2 = 1 / (admittance - 1j * omega * c2)
    tank = 1 / (behind_c2 - 1 / (1j * omega * c1))

    # conductance, then the susceptance of C and L in parallel
    conductance = float(np.mean(tank.real))
    capacitance, inverse_inductance = _reactance_fit(omega, tank.imag)
    if not (conductance > 0 and capacitance > 0 and inverse_inductance > 0):
        raise MeasureError(
            f"tank_network: no parallel R, L and C fits (G {conductance:.4g} S, C {capacitance:.4g} F, "
            f"1/L {inverse_inductance:.4g} 1/H)")
    return 1 / conductance, float(1 / inverse_inductance), float(capacitance)


def gate_transfer(frequency, r_in, l_in, c_in, reference=REFERENCE):
    """Voltage across the model's input C over the source's open-circuit voltage."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    current = 1 / (reference + r_in + 1j * omega * l_in + 1 / (1j * omega * c_in))
    return current / (1j * omega * c_in)


def model_s21(frequency, parameters, load_capacitance=0.0, reference=REFERENCE):
    """S21 of the model, small signal, with ``load_capacitance`` on the tank node."""
    p = parameters
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    gate = gate_transfer(frequency, p.r_in, p.l_in, p.c_in, reference)

    # tank node and tap, with the port's load on rf_out
    tank = 1 / p.r_tank + 1j * omega * (p.c_tank + load_capacitance) + 1 / (1j * omega * p.l_tank)
    tap_series = 1j * omega * p.c1
    tap_shunt = 1j * omega * p.c2 + 1 / reference
    tank_voltage = -p.gm * gate / (tank + tap_series - tap_series**2 / (tap_series + tap_shunt))
    output = tank_voltage * tap_series / (tap_series + tap_shunt)
    return 2 * output


def transconductance(frequency, s21, parameters, load_capacitance=0.0, reference=REFERENCE):
    """gm that best matches the magnitude of ``s21`` in dB, the other parameters given."""
    frequency, s21 = _checked_sweep(frequency, s21, "transconductance")
    unit = model_s21(frequency, parameters._replace(gm=1.0), load_capacitance, reference)
    if np.any(np.abs(s21) == 0):
        raise MeasureError("transconductance: S21 is zero")
    offset_db = np.mean(20 * np.log10(np.abs(s21)) - 20 * np.log10(np.abs(unit)))
    return float(10 ** (offset_db / 20))


def noise_sources(source_resistances, input_noise):
    """Series voltage and shunt current noise, uncorrelated, that give ``input_noise`` at each source.

    ``input_noise`` is the noise in V/sqrt(Hz) referred to the open-circuit voltage of a noiseless
    source of each resistance, so its square is en^2 + in^2 Rs^2.
    """
    resistances = np.asarray(source_resistances, dtype=float)
    noise = np.asarray(input_noise, dtype=float)
    if resistances.ndim != 1 or resistances.shape != noise.shape or resistances.size < 2:
        raise MeasureError("noise_sources: give the input noise at two or more source resistances")
    if np.unique(resistances).size != resistances.size or np.any(resistances <= 0):
        raise MeasureError("noise_sources: source resistances must be positive and differ")
    if not np.all(np.isfinite(noise)) or np.any(noise <= 0):
        raise MeasureError("noise_sources: input noise must be finite and positive")

    basis = np.column_stack((np.ones_like(resistances), resistances**2))
    (voltage_squared, current_squared), *_ = np.linalg.lstsq(basis, noise**2, rcond=None)
    if voltage_squared < 0 or current_squared < 0:
        raise MeasureError(
            f"noise_sources: the noise needs correlated sources (en^2 {voltage_squared:.3g} V^2/Hz, "
            f"in^2 {current_squared:.3g} A^2/Hz)")
    return math.sqrt(voltage_squared), math.sqrt(current_squared)


def gain_curvature(levels_dbm, gains_db, reference=REFERENCE):
    """c in G(A)/G(0) = 1 + c A^2, A the source's open-circuit amplitude, from a single-tone record.

    A positive c is gain expansion. The gain is read as a voltage ratio, so
    ``gains_db`` may be any gain in dB with a fixed offset.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape:
        raise MeasureError("gain_curvature: levels and gains must be one-dimensional and of equal length")
    if levels.size < 3:
        raise MeasureError(f"gain_curvature: {levels.size} levels, at least 3 are needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise MeasureError("gain_curvature: levels or gains are not finite")
    if np.unique(levels).size != levels.size:
        raise MeasureError("gain_curvature: a level appears twice")

    amplitude_squared = 8 * reference * 10 ** ((levels - 30) / 10)
    ratio = 10 ** (gains / 20)
    slope, offset = np.polyfit(amplitude_squared, ratio, 1)
    return float(slope / offset)


def cubic_coefficient(curvature, gate_gain):
    """a3 of gm (v + a3 v^3) from the single-tone curvature, ``gate_gain`` = |v| over source amplitude."""
    if not gate_gain > 0:
        raise MeasureError("cubic_coefficient: the gate gain must be positive")
    return 4 / 3 * curvature / gate_gain**2


def curvature_intercept_dbm(curvature, reference=REFERENCE):
    """IIP3 as available power in dBm for a memoryless cubic of single-tone curvature c."""
    if curvature == 0 or not math.isfinite(curvature):
        raise MeasureError("curvature_intercept_dbm: the curvature must be finite and not zero")
    return 10 * math.log10(1 / (8 * reference * abs(curvature))) + 30
