"""Power-down figures from the powerdown run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from weilna import wrdata
from weilna.errors import MeasureError, NotSettledError
from weilna.settling import settling_time

NAMES = ["time", "core", "vbs", "supply", "body", "headroom", "pd_level", "tone"]
SETTLED_WINDOW = 1e-6
QUIET_WINDOW = 0.5e-6
TONE_HZ = 2.44e9
TONE_WINDOW = 200e-9
TOLERANCE = 0.02


def edges(time, level):
    """Start times of the rising and falling edges of a 0-to-1 control, in order.

    An edge starts at the last sample that still lies within 5 % of the old state before the
    control crosses one half, so that a window ending there holds none of the transition.
    """
    level = np.asarray(level)
    high = level > 0.5
    rising, falling = [], []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        old = 1.0 if high[index] else 0.0
        start = index
        while start > 0 and abs(level[start] - old) > 0.05:
            start -= 1
        (falling if high[index] else rising).append(float(time[start]))
    return rising, falling


def mean_between(time, value, start, stop):
    """Time-weighted mean of a vector from ``start`` to ``stop``."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    if grid[-1] - grid[0] <= 0 or np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start:g} to {stop:g} s")
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(area / (grid[-1] - grid[0]))


def powerdown_figures(data):
    """Figures of the power-down rows from the record of one run.

    The run starts asleep, wakes, sleeps with a tone on rf_in at the end of its sleep, and wakes
    again. Each wake is timed to its own settled current; the second is also held to the current
    that the first reached before the sleep.
    """
    time = data["time"]
    if time.size < 2 or not np.all(np.diff(time) >= 0):
        raise MeasureError("time does not increase")
    rising, falling = edges(time, data["pd_level"])
    if not data["pd_level"][0] > 0.5:
        raise MeasureError("the run does not start asleep")
    if len(falling) != 2 or len(rising) != 1 or not falling[0] < rising[0] < falling[1]:
        raise MeasureError(f"expected wake, sleep, wake; pd rose at {rising} and fell at {falling}")
    first_wake, sleep, second_wake = falling[0], rising[0], falling[1]
    tone_on, tone_off = edges(time, data["tone"])
    if len(tone_on) != 1 or len(tone_off) != 1 or not sleep < tone_on[0] < tone_off[0] <= second_wake:
        raise MeasureError("expected one tone inside the sleep window")

    # settled core current before the sleep and after the second wake
    before = mean_between(time, data["core"], sleep - SETTLED_WINDOW, sleep)
    after = mean_between(time, data["core"], time[-1] - SETTLED_WINDOW, time[-1])
    if not before > 0 or not after > 0:
        raise MeasureError(f"no core current awake ({before:g} A before sleep, {after:g} A after)")

    # check that the supply current reads as drawn from vdd
    drawn = mean_between(time, data["supply"], sleep - SETTLED_WINDOW, sleep)
    if not drawn > 0:
        raise MeasureError(f"supply current awake reads {drawn:g} A, not one drawn from vdd")

    # worst wake to 2 % of its own settled current, and the greatest supply current of any wake
    worst, surge = -1.0, -np.inf
    for start, stop, final in ((first_wake, sleep, before), (second_wake, time[-1], after)):
        window = (time >= start) & (time < stop)
        peak = float(np.max(data["supply"][window]))
        print(f"powerdown: wake at {start * 1e6:g} us draws up to {peak * 1e3:.4g} mA", file=sys.stderr)
        surge = max(surge, peak)
        try:
            wake = settling_time(time[window], data["core"][window], final, start, TOLERANCE)
        except NotSettledError as error:
            print(f"powerdown: the wake at {start:g} s never settles ({error})", file=sys.stderr)
            wake = stop - start
        print(f"powerdown: wake at {start * 1e6:g} us settles in {wake * 1e6:.3g} us", file=sys.stderr)
        worst = max(worst, wake)

    # sleep current: quiet from power-on, quiet after sleep entry, and under the tone
    periods = np.floor(TONE_WINDOW * TONE_HZ)
    tone_stop = tone_off[0]
    asleep = [
        mean_between(time, data["supply"], first_wake - QUIET_WINDOW, first_wake),
        mean_between(time, data["supply"], tone_on[0] - QUIET_WINDOW, tone_on[0]),
        mean_between(time, data["supply"], tone_stop - periods / TONE_HZ, tone_stop),
    ]
    print("powerdown: asleep {:.4g}, {:.4g} and {:.4g} uA (from power-on, after entry, with the tone)".format(
        *(current * 1e6 for current in asleep)), file=sys.stderr)

    return {
        "pd_supply_ua": max(asleep) * 1e6,
        "wake_us": worst * 1e6,
        "wake_current_error_pct": 100 * (after - before) / before,
        "wake_body_v": mean_between(time, data["body"], time[-1] - SETTLED_WINDOW, time[-1]),
        "wake_vbs_v": float(np.max(data["vbs"][time >= first_wake])),
        "iref_headroom_v": mean_between(time, data["headroom"], sleep - SETTLED_WINDOW, sleep),
        "awake_core_ua": before * 1e6,
        "wake_supply_peak_ma": surge * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weilna.powerdown", description="Print the power-down figures.")
    parser.add_argument("folder", help="run folder holding powerdown.txt")
    arguments = parser.parse_args(argv)

    try:
        print(f"powerdown: reading {arguments.folder}", file=sys.stderr)
        figures = powerdown_figures(wrdata.read(Path(arguments.folder) / "powerdown.txt", NAMES))
    except MeasureError as error:
        print(f"weilna.powerdown: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
