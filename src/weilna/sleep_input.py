"""Supply current and body-source peak of the amplifier asleep under a tone on rf_in."""

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from weilna import wrdata
from weilna.errors import MeasureError, checked_record
from weilna.intercept import tone_amplitudes
from weilna.powerdown import mean_between

NAMES = ["time", "emf", "vdd_branch", "body", "src"]
REFERENCE = 50.0
LEVEL_TOLERANCE_DB = 0.05
# settled: the mean supply current of the window and of as many periods before it agree this well
SETTLED_RELATIVE = 0.02
SETTLED_ABSOLUTE = 1e-9


class SleepInput(NamedTuple):
    input_dbm: float
    supply_a: float
    vbs_peak_v: float
    periods: int
    previous_supply_a: float
    stop_s: float


def available_dbm(emf_amplitude, reference=REFERENCE):
    """Power available from a source of peak open-circuit voltage ``emf_amplitude``, in dBm."""
    if not emf_amplitude > 0:
        raise MeasureError("the source's amplitude must be positive")
    return 10 * math.log10(emf_amplitude**2 / (8 * reference)) + 30


def whole_period_window(time, frequency, window):
    """Start and end of the whole periods of ``frequency`` that fit in ``window`` before the record's end.

    The record must hold as many periods again before the window, for the settling check.
    """
    periods = math.floor(window * frequency * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"a window of {window:g} s holds no whole period of {frequency:g} Hz")
    stop = float(time[-1])
    start = stop - periods / frequency
    if start - (stop - start) < time[0] - 1e-9 * (stop - start):
        raise MeasureError(f"the record ({time[0]:g} to {stop:g} s) is shorter than twice {periods} periods "
                           f"of {frequency:g} Hz")
    return start, stop, periods


def sleep_figures(time, emf, vdd_branch, body, src, frequency, window):
    """Available input, mean supply current and peak body-source bias over the last whole periods.

    ``vdd_branch`` is the supply's branch current as ngspice signs it, negative while the supply
    delivers, so the supply current is its negative. The body-source bias is ``body`` - ``src``.
    The mean is time-weighted over the whole periods of the tone that fit in ``window`` before the
    record ends, and the peak is taken over the same periods. The mean over as many periods just
    before them must agree within SETTLED_RELATIVE (or SETTLED_ABSOLUTE), or the drive has not
    settled and the figures are refused.
    """
    time, emf = checked_record(time, emf, strictly_increasing=True)
    _, vdd_branch = checked_record(time, vdd_branch)
    _, body = checked_record(time, body)
    _, src = checked_record(time, src)
    start, stop, periods = whole_period_window(time, frequency, window)

    level = available_dbm(float(tone_amplitudes(time, emf, [frequency], start, stop - start)[0]))
    supply = mean_between(time, -vdd_branch, start, stop)
    previous = mean_between(time, -vdd_branch, max(start - (stop - start), float(time[0])), start)
    if abs(supply - previous) > max(SETTLED_RELATIVE * abs(supply), SETTLED_ABSOLUTE):
        raise MeasureError(f"not settled: the supply current moves from {previous * 1e6:.4g} to {supply * 1e6:.4g} uA "
                           f"between the last two windows of {periods} periods")
    inside = (time >= start) & (time <= stop)
    vbs = body - src
    peak = float(np.max(np.concatenate(([np.interp(start, time, vbs)], vbs[inside], [np.interp(stop, time, vbs)]))))
    return SleepInput(level, supply, peak, periods, previous, stop)


def read_sleep_input(path, frequency, window, expected_dbm=None):
    """Figures of one run's record, FOLDER/sleep_input.txt; the level is held to ``expected_dbm``."""
    data = wrdata.read(path, NAMES)
    result = sleep_figures(data["time"], data["emf"], data["vdd_branch"], data["body"], data["src"],
                           frequency, window)
    if expected_dbm is not None and abs(result.input_dbm - expected_dbm) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"{path}: the source reads {result.input_dbm:.3f} dBm available, "
                           f"not the {expected_dbm:g} dBm asked")
    return result


def bench_parts(run_deck):
    """Corner header and top netlist of a deck that signoff ran, split around its `.include cells.spice`.

    signoff writes a bench's run.sp as the corner's header (models, temperature, supply), the line
    `.include cells.spice`, the top cell's subcircuits from cells/weilna.spice, then the bench. The
    header is every line before the include; the top is the run of subcircuits that follows it.
    """
    run_deck = Path(run_deck)
    try:
        lines = run_deck.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{run_deck}: no such file") from None
    includes = [index for index, line in enumerate(lines) if re.fullmatch(r"\.include\s+cells\.spice\s*", line, re.I)]
    if len(includes) != 1:
        raise MeasureError(f"{run_deck}: holds {len(includes)} lines '.include cells.spice', not one")
    header = lines[:includes[0]]
    if not any(re.match(r"\.temp\s", line, re.I) for line in header):
        raise MeasureError(f"{run_deck}: no .temp before the cells")
    if not any(re.match(r"\.param\s+vdd\s*=", line, re.I) for line in header):
        raise MeasureError(f"{run_deck}: no .param vdd before the cells")

    top, depth = [], 0
    for line in lines[includes[0] + 1:]:
        if re.match(r"\.subckt\s", line, re.I):
            depth += 1
        elif depth == 0 and line.strip() and not line.startswith("*"):
            break
        top.append(line)
        if re.match(r"\.ends\b", line, re.I):
            depth -= 1
    if depth != 0:
        raise MeasureError(f"{run_deck}: a subcircuit after the cells has no .ends")
    defined = [name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", "\n".join(top), re.M | re.I)]
    if "weilna_probed" not in defined:
        raise MeasureError(f"{run_deck}: no subcircuit weilna_probed after the cells")
    return "\n".join(header) + "\n", "\n".join(top) + "\n"
