#!/usr/bin/env python3
"""Supply current and body-source peak of the Weilna transistors asleep, over the level of a tone on rf_in"""

import argparse
import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from weilna import model_bench, ngspice, run_report, sleep_input  # noqa: E402
from weilna.errors import MeasureError  # noqa: E402

RUN = ROOT / "build" / "signoff" / "weilna"
DECK = ROOT / "benches" / "sleep_input.sp"
CORNERS = ["tt", "ff_rhigh"]
LEVELS_DBM = list(range(-20, 7, 2))
TONE_HZ = 2.44e9
# the deck runs 1.5 us of tone; the figures come from the whole periods in its last 100 ns
TONE_TIME = 1500e-9
WINDOW = 100e-9


def log(message):
    print(f"sleep_input: {message}", flush=True)


def run_files(run, corner):
    """The deck and cells netlist that the powerdown bench of a signoff run left at ``corner``."""
    folder = run / "spec" / "powerdown" / corner
    files = [folder / name for name in ("run.sp", "cells.spice")]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise MeasureError(f"{', '.join(missing)} missing; run signoff run signoff/weilna.toml, or signoff sim "
                           f"signoff/weilna.toml powerdown --corner {corner} --out FOLDER and pass --run FOLDER")
    return files


def corner_files(run, corner):
    """Header, cells and top for the deck at ``corner``, the first two lines of the header, and the source note."""
    run_deck, cells = run_files(run, corner)
    header, top = sleep_input.bench_parts(run_deck)
    folder = ROOT / "build" / "sleep_input" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "top.spice").write_text(top)
    title = header.splitlines()[0].lstrip("* ").strip()
    return (folder / "header.spice", cells, folder / "top.spice"), title, run_report.netlist_note(cells)


def one_level(corner, files, level):
    """Figures at one input level, or the reason that the run failed."""
    header, cells, top = files
    folder = ROOT / "build" / "sleep_input" / corner / f"{level:g}"
    log(f"{corner}: {level:g} dBm, started")
    try:
        deck = model_bench.transistor_deck(DECK, "../cells/weilna.spice", header, cells, top)
        ngspice.run(ngspice.set_parameter(deck, "tone_dbm", f"{level:g}"), folder)
        result = sleep_input.read_sleep_input(folder / "sleep_input.txt", TONE_HZ, WINDOW, level)
        if abs(result.stop_s - TONE_TIME) > 1e-12:
            raise MeasureError(f"the record ends at {result.stop_s:g} s, not at {TONE_TIME:g} s")
    except MeasureError as error:
        log(f"{corner}: {level:g} dBm failed: {error}")
        return level, None, str(error)
    log(f"{corner}: {level:g} dBm, supply {result.supply_a * 1e6:.4g} uA, body-source peak {result.vbs_peak_v:.4f} V")
    return level, result, ""


def write(path, corner, title, source, command, settings, rows):
    """The sweep as CSV, failed levels included."""
    with path.open("w", newline="") as handle:
        handle.write(f"# made by: {command}\n"
                     f"# transistors ({source}), {corner}: {title}; ngspice settings {settings}\n"
                     f"# asleep (pd at vdd from the operating point), one tone at 2.44 GHz from 50 ohm for {TONE_TIME * 1e9:g} ns;\n"
                     f"# supply current from vdd (reference source included) averaged, and body-source bias\n"
                     f"# v(body) - v(xdut.src) at its peak, over the last {round(WINDOW * TONE_HZ)} periods\n")
        writer = csv.writer(handle)
        writer.writerow(["input_dbm", "supply_ua", "vbs_peak_v", "failure"])
        for level, result, failure in rows:
            if result is None:
                writer.writerow([f"{level:g}", "", "", failure])
                continue
            writer.writerow([f"{round(result.input_dbm, 2) + 0.0:.2f}", f"{result.supply_a * 1e6:.5g}", f"{result.vbs_peak_v:.4f}", ""])
    log(f"{corner}: wrote {path}")


def made_by(arguments):
    """The command that made the records: the make target where the defaults stand."""
    if arguments.corners != CORNERS or arguments.levels != LEVELS_DBM:
        return "build/venv/bin/python scripts/sleep_input.py " + " ".join(sys.argv[1:])
    command = "make sleep-input"
    if arguments.run != RUN:
        try:
            command += f" RUN={arguments.run.relative_to(ROOT)}"
        except ValueError:
            command += f" RUN={arguments.run}"
    return command


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=CORNERS)
    parser.add_argument("--run", type=Path, default=RUN,
                        help="folder of a signoff run or of signoff sim of the powerdown bench (default: the last sign-off)")
    parser.add_argument("--levels", type=float, nargs="+", default=LEVELS_DBM, help="dBm available")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", type=Path, default=ROOT / "runs")
    arguments = parser.parse_args()
    arguments.run = arguments.run.resolve()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        prepared = {corner: corner_files(arguments.run, corner) for corner in arguments.corners}
    except MeasureError as error:
        print(f"sleep_input: error: {error}", file=sys.stderr)
        return 1

    # the ngspice settings (compatibility mode) that signoff gave the run
    init = arguments.run / "spice" / ".spiceinit"
    if init.is_file():
        os.environ["SPICE_USERINIT_DIR"] = str(init.parent)
        settings = "as signoff ran the bench (its spice/.spiceinit)"
    else:
        log(f"{init} missing, ngspice runs with its own settings")
        settings = "ngspice's own (no spice/.spiceinit in the run)"

    # every corner and level, side by side
    jobs = [(corner, level) for corner in arguments.corners for level in arguments.levels]
    log(f"{len(jobs)} runs, {arguments.jobs} at a time")
    began = time.monotonic()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: one_level(job[0], prepared[job[0]][0], job[1]), jobs))

    arguments.out.mkdir(exist_ok=True)
    command = made_by(arguments)
    failed = 0
    for corner in arguments.corners:
        rows = [(level, result, failure) for (name, _), (level, result, failure) in zip(jobs, results)
                if name == corner]
        _, title, source = prepared[corner]
        write(arguments.out / f"sleep_input_{corner}.csv", corner, title, source, command, settings, rows)
        failed += sum(1 for _, result, _ in rows if result is None)
    log(f"{len(jobs) - failed} of {len(jobs)} runs measured, {failed} failed (listed in the records), "
        f"in {time.monotonic() - began:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
