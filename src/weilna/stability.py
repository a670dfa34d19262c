"""Stability over a wide sweep."""

import argparse
import sys
from typing import NamedTuple

import numpy as np

from weilna.errors import MeasureError
from weilna.sparams import load, stability_mu

SWEEP_LOW = 10e6
SWEEP_HIGH = 20e9
ABOVE_LOW = 1e9


class StabilityFigures(NamedTuple):
    mu_min: float
    mu_min_hz: float
    mu_min_above_1g: float
    mu_min_above_1g_hz: float


def least_mu(network, f_low=SWEEP_LOW, f_high=SWEEP_HIGH, f_above=ABOVE_LOW):
    """Least Edwards-Sinsky mu over the whole record and from f_above up, with the frequencies where they occur.

    The record must reach from f_low to f_high, and f_above must lie inside it.
    """
    frequency = network.f

    # check the sweep's reach, allowing for rounding in the file
    if frequency.size < 2:
        raise MeasureError(f"{frequency.size} frequency point where a sweep is needed")
    if frequency[0] > f_low * (1 + 1e-9) or frequency[-1] < f_high * (1 - 1e-9):
        raise MeasureError(
            f"data cover {frequency[0]:g} to {frequency[-1]:g} Hz, not the sweep {f_low:g} to {f_high:g} Hz")
    if not f_low <= f_above < f_high:
        raise MeasureError(f"band above {f_above:g} Hz lies outside the sweep {f_low:g} to {f_high:g} Hz")

    # find the least mu over the record
    mu = stability_mu(network)
    if np.any(np.isnan(mu)):
        raise MeasureError("mu is undefined at some frequency (|S11| of 1 with nothing through)")
    index = int(np.argmin(mu))

    # find the least mu from f_above up, its own grid point included
    above = np.flatnonzero(frequency >= f_above * (1 - 1e-9))
    above_index = int(above[np.argmin(mu[above])])
    return StabilityFigures(
        float(mu[index]), float(frequency[index]), float(mu[above_index]), float(frequency[above_index]))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="weilna.stability", description="Print the least stability factor mu of a two-port Touchstone file.")
    parser.add_argument("file", help="two-port Touchstone file written by wrs2p, 10 MHz to 20 GHz")
    arguments = parser.parse_args(argv)

    # measure and print
    print(f"weilna.stability: reading {arguments.file}", file=sys.stderr)
    try:
        figures = least_mu(load(arguments.file))
    except MeasureError as error:
        print(f"weilna.stability: error: {error}", file=sys.stderr)
        return 1
    print(f"mu_min = {figures.mu_min:.9f}")
    print(f"mu_min_hz = {figures.mu_min_hz:.6g}")
    print(f"mu_min_above_1g = {figures.mu_min_above_1g:.9f}")
    print(f"mu_min_above_1g_hz = {figures.mu_min_above_1g_hz:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
