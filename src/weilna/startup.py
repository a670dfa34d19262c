"""Power-on figures from the four startup runs."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from weilna import wrdata
from weilna.errors import MeasureError, NotSettledError
from weilna.settling import settling_time

# start of each timed run: the later of the vdd and iref ramps
TIMED_RUNS = {"reference": 0.0, "late": 5e-6, "fast": 0.0}
UNTIMED_RUNS = ("missing",)
SETTLED_WINDOW = 1e-6
TOLERANCE = 0.02


def load_runs(folder, runs=tuple(TIMED_RUNS) + UNTIMED_RUNS):
    """Read startup_RUN.txt for every run: time, core current, body-source bias and supply current.

    The reference run also carries the current into the core's body pin (junction).
    """
    folder = Path(folder)
    names = ["time", "core", "vbs", "supply"]
    return {
        run: wrdata.read(folder / f"startup_{run}.txt", names + (["junction"] if run == "reference" else []))
        for run in runs}


def settled(data, name, window=SETTLED_WINDOW):
    """Mean of a vector over the last ``window`` seconds of a run."""
    time = data["time"]
    tail = time >= time[-1] - window
    if np.count_nonzero(tail) < 2:
        raise MeasureError(f"fewer than two samples in the last {window:g} s")
    return float(np.mean(data[name][tail]))


def startup_figures(runs, vdd, starts=None):
    """Figures of the startup rows from runs read by ``load_runs``.

    The core current must come within 2 % of the reference run's settled value in every timed run;
    a run that never does is given the whole of its record after its start, so that it fails.
    """
    starts = dict(TIMED_RUNS if starts is None else starts)
    if not vdd > 0:
        raise MeasureError(f"supply voltage {vdd!r} is not positive")
    missing = [run for run in starts if run not in runs]
    if "reference" not in runs or missing:
        raise MeasureError(f"runs missing: {', '.join(missing or ['reference'])}")

    reference = runs["reference"]
    final = settled(reference, "core")
    if not final > 0:
        raise MeasureError(f"reference run ends with a core current of {final:g} A")
    drawn = settled(reference, "supply")
    if not drawn > 0:
        raise MeasureError(f"reference run ends with a supply current of {drawn:g} A, not one drawn from vdd")

    # worst settling over the timed runs, each from power-on at zero
    worst, worst_run = -1.0, None
    for run, start in starts.items():
        data = runs[run]
        if abs(data["core"][0]) > 0.1 * final:
            raise MeasureError(f"run {run} starts with {data['core'][0]:g} A of core current, not from zero")
        try:
            time = settling_time(data["time"], data["core"], final, start, TOLERANCE)
        except NotSettledError as error:
            print(f"startup: run {run} never settles ({error})", file=sys.stderr)
            time = float(data["time"][-1] - start)
        if time > worst:
            worst, worst_run = time, run
    print(f"startup: slowest run is {worst_run}", file=sys.stderr)

    # peak body-source bias over every run
    peak = max(float(np.max(data["vbs"])) for data in runs.values())

    # peak supply current over every run, for the user's regulator
    surges = {run: float(np.max(data["supply"])) for run, data in runs.items()}
    surge_run = max(surges, key=surges.get)
    print(f"startup: supply peaks at {surges[surge_run] * 1e3:.4g} mA in run {surge_run}", file=sys.stderr)

    # settled junction current of the input device
    # A probe that names no device reads exactly zero, so an all-zero record is no reading.
    if "junction" not in reference:
        raise MeasureError("reference run has no junction current")
    if not np.any(reference["junction"]):
        raise MeasureError("junction current reads zero throughout the reference run")

    return {
        "vbs_peak_v": peak,
        "settle_us": worst * 1e6,
        "core_ua": final * 1e6,
        "power_mw": vdd * drawn * 1e3,
        "junction_na": settled(reference, "junction") * 1e9,
        "supply_peak_ma": surges[surge_run] * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weilna.startup", description="Print the power-on figures.")
    parser.add_argument("folder", help="run folder holding startup_reference.txt and the other runs")
    parser.add_argument("--vdd", type=float, default=None, help="supply voltage (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    try:
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        print(f"startup: reading {arguments.folder}", file=sys.stderr)
        figures = startup_figures(load_runs(arguments.folder), vdd)
    except (KeyError, ValueError) as error:
        print(f"weilna.startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
