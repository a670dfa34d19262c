"""Mode-change figures from the mode run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from weilna import wrdata
from weilna.errors import MeasureError, NotSettledError
from weilna.powerdown import edges, mean_between
from weilna.settling import settling_time

NAMES = ["time", "core", "vbs", "supply", "pd_level", "lp_level"]
SETTLED_WINDOW = 1e-6
TOLERANCE = 0.02
MODES = {False: "normal", True: "half-power"}


def awake_windows(time, pd_level, lp_level):
    """Spans of the run with pd low, split at every lp or pd edge, and the number of lp edges asleep.

    A span begins at power-on, at an lp edge while awake ("lp rising", "lp falling"), or at a wake
    ("wake"). A span ends at the next edge of either control or at the end of the record. An lp
    edge counts as asleep only when pd is high before it and does not change with it.
    """
    pd_rising, pd_falling = edges(time, pd_level)
    lp_rising, lp_falling = edges(time, lp_level)
    events = sorted([(t, "sleep") for t in pd_rising] + [(t, "wake") for t in pd_falling]
                    + [(t, "lp rising") for t in lp_rising] + [(t, "lp falling") for t in lp_falling])
    if pd_level[0] > 0.5:
        raise MeasureError("the run does not start awake")

    windows = []
    asleep = False
    changes_asleep = 0
    pd_moments = pd_rising + pd_falling
    start, cause = float(time[0]), "power-on"
    for moment, kind in events + [(float(time[-1]), "end")]:
        if not asleep and moment > start:
            halfway = 0.5 * (start + moment)
            low_power = bool(np.interp(halfway, time, lp_level) > 0.5)
            windows.append({"start": start, "stop": moment, "cause": cause, "half_power": low_power})
        if kind == "sleep":
            asleep = True
        elif kind == "wake":
            asleep, start, cause = False, moment, "wake"
        elif kind in ("lp rising", "lp falling"):
            if not asleep:
                start, cause = moment, kind
            elif all(abs(moment - other) >= 1e-9 for other in pd_moments):
                changes_asleep += 1
    return windows, changes_asleep


def mode_figures(data):
    """Figures of the mode-change rows from the record of one run.

    Every change of mode awake and every wake is timed to the core current that its own span
    settles to, and each span's settled current is held to the first span of the same mode.
    """
    time = data["time"]
    if time.size < 2 or not np.all(np.diff(time) >= 0):
        raise MeasureError("time does not increase")
    windows, changes_asleep = awake_windows(time, data["pd_level"], data["lp_level"])
    causes = {(window["cause"], window["half_power"]) for window in windows}
    needed = {("lp rising", True), ("lp falling", False), ("wake", True), ("wake", False)}
    if not needed <= causes:
        raise MeasureError(f"the run lacks {sorted(needed - causes)} among its mode changes")
    if not changes_asleep:
        raise MeasureError("the run never changes lp while asleep")

    # settled current of every span
    for window in windows:
        if window["stop"] - window["start"] < 2 * SETTLED_WINDOW:
            raise MeasureError(f"the span from {window['start']:g} s is too short to settle")
        window["settled"] = mean_between(time, data["core"], window["stop"] - SETTLED_WINDOW, window["stop"])
        if not window["settled"] > 0:
            raise MeasureError(f"no core current in the span from {window['start']:g} s")

    # time each change and compare it with the first span of its mode
    first = {}
    worst_time, worst_error = -1.0, 0.0
    for window in windows:
        mode = MODES[window["half_power"]]
        reference = first.setdefault(window["half_power"], window["settled"])
        label = f"{window['cause']} at {window['start'] * 1e6:g} us into the {mode} mode"
        if window["cause"] == "power-on":
            print(f"mode: power-on, {mode} mode, {window['settled'] * 1e6:.4g} uA", file=sys.stderr)
            continue
        span = (time >= window["start"]) & (time <= window["stop"])
        try:
            settle = settling_time(time[span], data["core"][span], window["settled"], window["start"], TOLERANCE)
        except NotSettledError as error:
            print(f"mode: {label} never settles ({error})", file=sys.stderr)
            settle = window["stop"] - window["start"]
        error = 100 * (window["settled"] - reference) / reference
        print(f"mode: {label}, {window['settled'] * 1e6:.4g} uA in {settle * 1e6:.3g} us, "
              f"{error:+.3g} % from the mode's first", file=sys.stderr)
        worst_time = max(worst_time, settle)
        if abs(error) > abs(worst_error):
            worst_error = error

    half, normal = first[True], first[False]
    return {
        "mode_change_us": worst_time * 1e6,
        "mode_current_error_pct": worst_error,
        "mode_vbs_v": float(np.max(data["vbs"])),
        "normal_core_ua": normal * 1e6,
        "half_power_core_ua": half * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weilna.mode", description="Print the mode-change figures.")
    parser.add_argument("folder", help="run folder holding mode.txt")
    arguments = parser.parse_args(argv)

    try:
        print(f"mode: reading {arguments.folder}", file=sys.stderr)
        figures = mode_figures(wrdata.read(Path(arguments.folder) / "mode.txt", NAMES))
    except MeasureError as error:
        print(f"weilna.mode: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
