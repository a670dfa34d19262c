"""Third-order intercept from a two-tone record."""

import math
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

from weilna.errors import MeasureError, checked_record

REFERENCE = 50.0


class TwoTone(NamedTuple):
    input_dbm: float
    fundamental: float
    third_order: float
    iip3_dbm: float


def tone_amplitudes(time, value, frequencies, start, duration):
    """Peak amplitude of each tone in ``frequencies`` over ``duration`` from ``start``.

    Every frequency must fit a whole number of times into ``duration``, so that the tones are
    orthogonal over the window and each is read by one discrete Fourier sum.
    """
    time, value = checked_record(time, value, strictly_increasing=True)
    frequencies = np.asarray(frequencies, dtype=float)
    if not duration > 0 or np.any(frequencies <= 0):
        raise MeasureError("duration and frequencies must be positive")
    cycles = frequencies * duration
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6 * cycles):
        raise MeasureError(f"a frequency does not fit whole periods into {duration:g} s")
    if start < time[0] or start + duration > time[-1] * (1 + 1e-12):
        raise MeasureError(
            f"the window {start:g} to {start + duration:g} s is not inside the record "
            f"({time[0]:g} to {time[-1]:g} s)")

    # resample at 32 points per period of the highest tone
    # A cubic spline keeps the tones from leaking into the products' bins, which linear
    # interpolation on uneven steps does at about 60 dB below the tones.
    count = int(math.ceil(32 * frequencies.max() * duration))
    grid = start + np.arange(count) * (duration / count)
    samples_uniform = CubicSpline(time, value)(grid)

    phase = 2j * np.pi * np.outer(frequencies, grid - start)
    return 2 / count * np.abs(np.exp(-phase) @ samples_uniform)


def two_tone_intercept(time, source, output, low, high, start, duration, reference=REFERENCE):
    """IIP3 in dBm available from a source whose open-circuit voltage is ``source``.

    The tones lie at ``low`` and ``high``; the third-order products at 2 low - high and
    2 high - low are read on ``output``, and the two sides are averaged in dB.
    """
    if not 0 < low < high:
        raise MeasureError("the tones must be positive and low below high")
    lower, upper = 2 * low - high, 2 * high - low
    drive = tone_amplitudes(time, source, [low, high], start, duration)
    response = tone_amplitudes(time, output, [low, high, lower, upper], start, duration)
    if np.any(drive <= 0) or np.any(response[:2] <= 0):
        raise MeasureError("a tone reads zero")
    if np.any(response[2:] < 1e-6 * response[:2].min()):
        raise MeasureError("the third-order products lie below the numerical floor, 120 dB under the tones")
    if abs(20 * math.log10(drive[0] / drive[1])) > 0.1:
        raise MeasureError(f"the tones differ by more than 0.1 dB at the source ({drive[0]:.4g}, {drive[1]:.4g} V)")

    # available power of one tone, and the products' distance below the tones
    amplitude = float(np.mean(drive))
    input_dbm = 10 * math.log10(amplitude**2 / (8 * reference)) + 30
    fundamental = math.sqrt(response[0] * response[1])
    third_order = math.sqrt(response[2] * response[3])
    distance_db = 20 * math.log10(fundamental / third_order)
    return TwoTone(input_dbm, fundamental, third_order, input_dbm + distance_db / 2)


def product_slopes(input_dbm, product_dbm):
    """Growth of the third-order products in dB per dB of input, at each level of a sweep.

    Central differences inside the sweep and one-sided ones at its ends, on levels that must
    increase; a memoryless cubic gives 3 everywhere.
    """
    levels = np.asarray(input_dbm, dtype=float)
    products = np.asarray(product_dbm, dtype=float)
    if levels.ndim != 1 or levels.shape != products.shape or levels.size < 2:
        raise MeasureError("levels and products must be one-dimensional, of equal length, at least 2 points")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(products))):
        raise MeasureError("a level or a product is not finite")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("input levels do not increase")
    return np.gradient(products, levels)
