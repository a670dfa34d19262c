#!/usr/bin/env python3
"""Two-tone intermodulation of the Weilna transistors"""

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from weilna import intercept, model_bench, ngspice, run_report  # noqa: E402
from weilna.errors import MeasureError  # noqa: E402
from weilna.wrdata import read  # noqa: E402

RUN = ROOT / "build" / "signoff" / "weilna"
DECK = ROOT / "benches" / "model" / "two_tone.sp"
LEVELS_DBM = [-40, -37.5, -35, -32.5, -30, -27.5, -25, -22.5, -20]
LOW_TONE, HIGH_TONE = 2.44e9, 2.46e9
WINDOW_START, WINDOW = 420e-9, 200e-9
MODEL_IIP3 = re.compile(r"^iip3_dbm = ([-+0-9.eE]+)$", re.M)


def log(message):
    print(f"two_tone: {message}", flush=True)


def run_files(run, corner):
    """Header, netlist and top that the model bench of a sign-off run left at ``corner``, and its log."""
    folder = run / "spec" / "model" / corner
    files = [folder / name for name in ("header.spice", "cells.spice", "top.spice", "command.log")]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise MeasureError(f"{', '.join(missing)} missing; run signoff run signoff/weilna.toml first")
    return files


def model_iip3(log_path):
    found = MODEL_IIP3.findall(log_path.read_text())
    if len(found) != 1:
        raise MeasureError(f"{log_path}: holds {len(found)} lines 'iip3_dbm = ...', not one")
    return float(found[0])


def one_level(corner, files, level):
    """Tone and product levels at one input level, or the reason that the run failed."""
    header, cells, top, _ = files
    folder = ROOT / "build" / "two_tone" / corner / f"{level:g}"
    deck = model_bench.transistor_deck(DECK, "../../cells/weilna.spice", header, cells, top)
    log(f"{corner}: {level:g} dBm a tone, started")
    try:
        ngspice.run(ngspice.set_parameter(deck, "tone_dbm", level), folder)
        data = read(folder / "two_tone.txt", ["time", "v(source)", "v(rf_out)"])
        result = intercept.two_tone_intercept(data["time"], data["v(source)"], data["v(rf_out)"],
                                              LOW_TONE, HIGH_TONE, WINDOW_START, WINDOW)
    except MeasureError as error:
        log(f"{corner}: {level:g} dBm failed: {error}")
        return level, None, str(error)
    log(f"{corner}: {level:g} dBm, intercept {result.iip3_dbm:.2f} dBm")
    return level, result, ""


def output_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * 50)) + 30


def write(path, corner, source, command, model, rows):
    """The sweep as CSV, failed levels included, with the products' slope over the levels that ran."""
    passed = [(level, result) for level, result, _ in rows if result is not None]
    slopes = {}
    if len(passed) >= 2:
        levels = [result.input_dbm for _, result in passed]
        products = [output_dbm(result.third_order) for _, result in passed]
        slopes = dict(zip([level for level, _ in passed], intercept.product_slopes(levels, products)))

    with path.open("w", newline="") as handle:
        handle.write(f"# made by: {command}\n"
                     f"# transistors ({source}), {corner}, two tones at 2.44 and 2.46 GHz from 50 ohm, "
                     f"200 ns window after 420 ns\n"
                     f"# model IIP3 at this corner in the same run: {model:.2f} dBm\n")
        writer = csv.writer(handle)
        writer.writerow(["input_dbm", "tone_out_dbm", "third_order_out_dbm", "product_slope_db_per_db",
                         "iip3_dbm", "failure"])
        for level, result, failure in rows:
            if result is None:
                writer.writerow([f"{level:g}", "", "", "", "", failure])
                continue
            writer.writerow([f"{result.input_dbm:.2f}", f"{output_dbm(result.fundamental):.3f}",
                             f"{output_dbm(result.third_order):.3f}", f"{slopes[level]:.3f}",
                             f"{result.iip3_dbm:.3f}", ""])
    log(f"{corner}: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "ss_hot"])
    parser.add_argument("--run", type=Path, default=RUN,
                        help="folder of a signoff run or of signoff sim of the model bench (default: the last sign-off)")
    parser.add_argument("--levels", type=float, nargs="+", default=LEVELS_DBM, help="dBm a tone")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--out", type=Path, default=ROOT / "runs")
    arguments = parser.parse_args()
    arguments.run = arguments.run.resolve()

    try:
        files = {corner: run_files(arguments.run, corner) for corner in arguments.corners}
        sources = {corner: run_report.netlist_note(files[corner][1]) for corner in arguments.corners}
        models = {corner: model_iip3(files[corner][3]) for corner in arguments.corners}
    except MeasureError as error:
        print(f"two_tone: error: {error}", file=sys.stderr)
        return 1

    # every corner and level, side by side
    jobs = [(corner, level) for corner in arguments.corners for level in arguments.levels]
    log(f"{len(jobs)} runs, {arguments.jobs} at a time")
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: one_level(job[0], files[job[0]], job[1]), jobs))

    arguments.out.mkdir(exist_ok=True)
    command = "make two-tone"
    if arguments.run != RUN:
        command += f" RUN={arguments.run.relative_to(ROOT)}"
    failed = 0
    for corner in arguments.corners:
        rows = [(level, result, failure) for (name, _), (level, result, failure) in zip(jobs, results)
                if name == corner]
        write(arguments.out / f"two_tone_{corner}.csv", corner, sources[corner], command, models[corner], rows)
        failed += sum(1 for _, result, _ in rows if result is None)
    log(f"{len(jobs) - failed} of {len(jobs)} runs measured, {failed} failed (listed in the records)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
