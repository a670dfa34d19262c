"""Touchstone files with noise parameters."""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from weilna import run_report, wrdata
from weilna.errors import MeasureError
from weilna.noise import BOLTZMANN, REFERENCE_TEMPERATURE

REFERENCE = 50.0
SPOT = 2.44e9
SPARAMETERS = "sparameters.txt"
NOISE_RUNS = "noise_*.txt"
OUTPUT = "weilna.s2p"
S_VECTORS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
FREQUENCY_TOLERANCE = 1e-9
FIT_TOLERANCE = 1e-4
CONDITION_LIMIT = 1e8


class Correlation(NamedTuple):
    """Input noise of a two-port as a series voltage and a shunt current at its input, per Hz.

    The noise of a source of impedance Z, referred to its open-circuit voltage, is
    voltage + current |Z|^2 + 2 Re(cross conj(Z)).
    """
    voltage: np.ndarray
    current: np.ndarray
    cross: np.ndarray


class NoiseParameters(NamedTuple):
    """Fmin as a noise factor, Rn in ohm and Gamma_opt referred to the reference impedance."""
    fmin: np.ndarray
    rn: np.ndarray
    gamma_opt: np.ndarray


class NoiseRun(NamedTuple):
    name: str
    frequency: np.ndarray
    source_impedance: np.ndarray
    input_noise: np.ndarray


def fit_correlation(source_impedance, input_noise, frequency=None):
    """Correlation at each frequency from runs with different noiseless sources, and the worst residual.

    ``source_impedance`` (complex, ohm) and ``input_noise`` (ngspice's inoise_spectrum, V/sqrt(Hz))
    hold one row per run and one column per frequency; ``frequency`` only names the points in
    errors. Each equation is divided by its own noise power, so that the fit weighs every run by
    its relative error.
    """
    impedance = np.atleast_2d(np.asarray(source_impedance, dtype=complex))
    noise = np.atleast_2d(np.asarray(input_noise, dtype=float))
    if impedance.shape != noise.shape:
        raise MeasureError(f"{impedance.shape} source impedances for {noise.shape} noise values")
    if impedance.shape[0] < 4:
        raise MeasureError(f"{impedance.shape[0]} noise runs, at least 4 are needed for the four unknowns")
    if not (np.all(np.isfinite(impedance)) and np.all(np.isfinite(noise))):
        raise MeasureError("a source impedance or an input noise is not finite")
    if np.any(noise <= 0):
        raise MeasureError("input noise must be positive")

    # solve each frequency's weighted least squares
    power = noise**2
    columns = np.stack([np.ones(impedance.shape), np.abs(impedance)**2, 2 * impedance.real, 2 * impedance.imag])
    unknowns = np.empty((4, impedance.shape[1]))
    worst = 0.0
    for point in range(impedance.shape[1]):
        design = columns[:, :, point].T / power[:, point, None]
        scale = np.linalg.norm(design, axis=0)
        if np.any(scale == 0) or np.linalg.cond(design / scale) > CONDITION_LIMIT:
            where = f"{frequency[point]:g} Hz" if frequency is not None else f"point {point + 1}"
            raise MeasureError(f"the sources do not separate the noise parameters at {where}; "
                               "they need different resistances and reactances")
        solution = np.linalg.lstsq(design / scale, np.ones(impedance.shape[0]), rcond=None)[0] / scale
        unknowns[:, point] = solution
        worst = max(worst, float(np.abs(design @ solution - 1).max()))

    voltage, current, cross_real, cross_imag = unknowns
    return Correlation(voltage, current, cross_real + 1j * cross_imag), worst


def noise_parameters(correlation, reference=REFERENCE):
    """Fmin (noise factor), Rn (ohm) and Gamma_opt (referred to ``reference``) for a source at 290 K."""
    voltage, current, cross = (np.asarray(part) for part in correlation)
    if np.any(voltage < 0):
        raise MeasureError("the fit gives Rn < 0")
    if np.any(current <= 0):
        raise MeasureError("the fit gives no input noise current, so no optimum source")

    # minimize the noise factor over the source's reactance, then over its resistance
    kt = BOLTZMANN * REFERENCE_TEMPERATURE
    spread = voltage * current - cross.imag**2
    if np.any(spread < 0):
        raise MeasureError("the fit gives a correlation above 1 between the noise voltage and current")
    root = np.sqrt(spread)
    fmin = 1 + (root + cross.real) / (2 * kt)
    if np.any(fmin < 1):
        raise MeasureError(f"the fit gives Fmin < 0 dB, a noise factor of {fmin.min():.6g}")
    optimum = (root - 1j * cross.imag) / current
    gamma = (optimum - reference) / (optimum + reference)
    return NoiseParameters(fmin, voltage / (4 * kt), gamma)


def noise_factor(parameters, source_impedance, reference=REFERENCE):
    """Noise factor with a source of ``source_impedance`` at 290 K."""
    fmin, rn, gamma_opt = (np.asarray(part) for part in parameters)
    gamma_source = (source_impedance - reference) / (source_impedance + reference)
    mismatch = np.abs(gamma_source - gamma_opt)**2 / ((1 - np.abs(gamma_source)**2) * np.abs(1 + gamma_opt)**2)
    return fmin + 4 * rn / reference * mismatch


def _checked_grid(path, frequency):
    if np.iscomplexobj(frequency):
        raise MeasureError(f"{path}: frequency is written as a complex vector")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies must be positive and increase")
    return frequency


def read_sparameters(path):
    """Frequency and the two-port S matrix at each point of a wrdata file of s_1_1, s_2_1, s_1_2 and s_2_2."""
    data = wrdata.read(path, ("frequency",) + S_VECTORS)
    for name in S_VECTORS:
        if not np.iscomplexobj(data[name]):
            raise MeasureError(f"{path}: {name} is written as a real vector, not as real and imaginary parts")
    frequency = _checked_grid(path, data["frequency"])
    matrix = np.empty((frequency.size, 2, 2), dtype=complex)
    for name in S_VECTORS:
        matrix[:, int(name[2]) - 1, int(name[4]) - 1] = data[name]
    return frequency, matrix


def read_noise_run(path):
    """One noise run: a wrdata file of inoise_spectrum and the complex source_z."""
    path = Path(path)
    data = wrdata.read(path, ("frequency", "inoise_spectrum", "source_z"))
    if np.iscomplexobj(data["inoise_spectrum"]):
        raise MeasureError(f"{path}: inoise_spectrum is written as a complex vector")
    if np.any(data["inoise_spectrum"] <= 0):
        raise MeasureError(f"{path}: inoise_spectrum must be positive")
    if np.any(np.asarray(data["source_z"]).real <= 0):
        raise MeasureError(f"{path}: source_z must have a positive real part")
    frequency = _checked_grid(path, data["frequency"])
    return NoiseRun(path.stem, frequency, np.asarray(data["source_z"], dtype=complex), data["inoise_spectrum"])


def read_run(folder):
    """Frequency, S matrix and noise runs of a run folder of benches/touchstone.sp, on one grid."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    frequency, matrix = read_sparameters(folder / SPARAMETERS)
    paths = sorted(folder.glob(NOISE_RUNS))
    if not paths:
        raise MeasureError(f"{folder}: no noise runs {NOISE_RUNS}")
    runs = [read_noise_run(path) for path in paths]

    # check that every run has the S-parameters' grid
    for run in runs:
        if run.frequency.size != frequency.size or not np.allclose(
                run.frequency, frequency, rtol=FREQUENCY_TOLERANCE, atol=0):
            raise MeasureError(f"{folder}: the frequencies of {run.name} do not agree with those of {SPARAMETERS}")
    return frequency, matrix, runs


def write(path, frequency, matrix, parameters, comments=(), reference=REFERENCE):
    """Write a Touchstone 1.0 two-port file, S-parameters then noise parameters, with comment lines first."""
    lines = [f"! {comment}" for comment in comments]
    lines.append(f"# Hz S RI R {reference:g}")

    # S-parameters in the order S11 S21 S12 S22 of a two-port file
    lines.append("! frequency ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22")
    for point, value in enumerate(frequency):
        entries = [matrix[point, 0, 0], matrix[point, 1, 0], matrix[point, 0, 1], matrix[point, 1, 1]]
        numbers = [value] + [part for entry in entries for part in (entry.real, entry.imag)]
        lines.append(" ".join(f"{number: .12e}" for number in numbers))

    # noise parameters; the block starts where the frequency falls back
    fmin, rn, gamma_opt = parameters
    lines.append(f"! frequency Fmin(dB) |Gamma_opt| angle(Gamma_opt)(deg) Rn/{reference:g}")
    for point, value in enumerate(frequency):
        numbers = [value, 10 * np.log10(fmin[point]), abs(gamma_opt[point]), np.degrees(np.angle(gamma_opt[point])),
                   rn[point] / reference]
        lines.append(" ".join(f"{number: .12e}" for number in numbers))
    Path(path).write_text("\n".join(lines) + "\n")


def spot_figures(frequency, parameters, at=SPOT, reference=REFERENCE):
    """Noise figure with a source of the reference impedance, Fmin and Rn at one frequency.

    Between grid points the figures are interpolated linearly in the logarithm of the frequency.
    """
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the data, {frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = np.log(frequency)
    nf_db = 10 * np.log10(noise_factor(parameters, reference, reference))
    return {
        "nf50_2g44_db": float(np.interp(np.log(at), grid, nf_db)),
        "fmin_2g44_db": float(np.interp(np.log(at), grid, 10 * np.log10(parameters.fmin))),
        "rn_2g44_ohm": float(np.interp(np.log(at), grid, parameters.rn)),
    }


def mode_name(lp):
    return "half-power mode, lp high" if lp > 0.5 else "full-power mode, lp low"


def say(text):
    print(f"weilna.touchstone: {text}", file=sys.stderr, flush=True)


def convert(folder, corner, lp, out=None, netlist=None):
    """Fit the noise runs of a run folder, write its Touchstone file and return the figures at 2.44 GHz."""
    folder = Path(folder)
    out = Path(out) if out else folder / OUTPUT
    netlist = Path(netlist) if netlist else folder / "cells.spice"

    # read the runs
    say(f"reading {folder}")
    frequency, matrix, runs = read_run(folder)
    say(f"{frequency.size} points from {frequency[0]:g} to {frequency[-1]:g} Hz, "
        f"noise runs {', '.join(run.name for run in runs)}")

    # fit the noise parameters
    correlation, worst = fit_correlation(
        [run.source_impedance for run in runs], [run.input_noise for run in runs], frequency)
    say(f"fitted the noise correlation, worst relative residual {worst:.2g}")
    if worst > FIT_TOLERANCE:
        raise MeasureError(f"the runs' noise does not fit a noisy two-port: relative residual {worst:.3g} "
                           f"(at most {FIT_TOLERANCE:g}); check each run's source_z")
    parameters = noise_parameters(correlation)
    figures = spot_figures(frequency, parameters)

    # write the file
    comments = [
        f"Weilna S-parameters and noise parameters at corner {corner}, {mode_name(lp)}",
        f"netlist: {run_report.netlist_note(netlist)}",
        f"noise parameters fitted to {len(runs)} noiseless sources, for a source at 290 K",
        f"noise block: frequency, Fmin in dB, |Gamma_opt|, angle of Gamma_opt in degrees, Rn/{REFERENCE:g}",
    ]
    write(out, frequency, matrix, parameters, comments)
    say(f"wrote {out}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="weilna.touchstone",
        description="Write a Touchstone file with noise parameters from a run of benches/touchstone.sp.")
    parser.add_argument("folder", help="run folder with sparameters.txt and the noise_*.txt runs")
    parser.add_argument("--corner", required=True, help="corner name for the file's comments")
    parser.add_argument("--lp", type=float, default=0.0, help="level of the lp pin, 0 or 1 (default 0)")
    parser.add_argument("--out", help=f"Touchstone file to write (default FOLDER/{OUTPUT})")
    parser.add_argument("--netlist", help="cells netlist of the run (default FOLDER/cells.spice)")
    arguments = parser.parse_args(argv)

    # convert and print
    try:
        figures = convert(arguments.folder, arguments.corner, arguments.lp, arguments.out, arguments.netlist)
    except MeasureError as error:
        say(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
