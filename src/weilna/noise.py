"""Noise figure from ngspice noise runs."""

import argparse
import sys

import numpy as np

from weilna import wrdata
from weilna.errors import MeasureError

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0


def noise_factor(input_noise, source_resistance=SOURCE_RESISTANCE):
    """Noise factor from the input-referred noise of a run whose source and load resistors are noiseless.

    ``input_noise`` is ngspice's inoise_spectrum in V/sqrt(Hz), referred to the open-circuit voltage
    of the source. Because the source resistor made no noise in the run, the spectrum is the
    amplifier's own noise. It is compared with the source's noise at 290 K, whatever temperature
    the circuit was simulated at, so the result is the noise factor as it is defined.
    """
    noise = np.asarray(input_noise, dtype=float)
    if not np.all(np.isfinite(noise)) or np.any(noise < 0):
        raise MeasureError("input noise must be finite and not negative")
    factor = 1 + noise**2 / (4 * BOLTZMANN * REFERENCE_TEMPERATURE * source_resistance)
    return float(factor) if factor.ndim == 0 else factor


def noise_figure_db(input_noise, source_resistance=SOURCE_RESISTANCE):
    """Noise figure in dB, see ``noise_factor``."""
    return 10 * np.log10(noise_factor(input_noise, source_resistance))


def input_noise_at(path, frequency=2.44e9):
    """Input-referred noise in V/sqrt(Hz) at one frequency of a wrdata file with ``frequency inoise_spectrum``."""
    data = wrdata.read(path, ["frequency", "inoise_spectrum"])
    grid = data["frequency"]
    spectrum = data["inoise_spectrum"]
    if np.iscomplexobj(spectrum):
        raise MeasureError(f"{path}: inoise_spectrum is written as a complex vector")

    # pick the row at the frequency asked for
    match = np.flatnonzero(np.isclose(grid, frequency, rtol=1e-6, atol=0))
    if match.size == 0:
        held = f"{grid[0]:g} Hz only" if grid.size == 1 else f"{grid.size} rows, {grid.min():g} to {grid.max():g} Hz"
        raise MeasureError(f"{path}: no row at {frequency:g} Hz (the file holds {held})")
    if match.size > 1:
        raise MeasureError(f"{path}: {match.size} rows at {frequency:g} Hz")
    return float(spectrum[match[0]])


def noise_figure_at(path, frequency=2.44e9, source_resistance=SOURCE_RESISTANCE):
    """Noise figure in dB at one frequency of a wrdata file with ``frequency inoise_spectrum``."""
    return float(noise_figure_db(input_noise_at(path, frequency), source_resistance))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="weilna.noise", description="Print the noise figure from a noise run's input-referred spectrum.")
    parser.add_argument("file", help="wrdata file with the columns frequency and inoise_spectrum")
    parser.add_argument("--at", type=float, default=2.44e9, help="frequency in Hz (default 2.44e9)")
    arguments = parser.parse_args(argv)

    # measure and print
    print(f"weilna.noise: reading {arguments.file}", file=sys.stderr)
    try:
        figure = noise_figure_at(arguments.file, arguments.at)
    except MeasureError as error:
        print(f"weilna.noise: error: {error}", file=sys.stderr)
        return 1
    print(f"nf_db = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
