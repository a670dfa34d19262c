#!/usr/bin/env python3
"""Gain compression and intermodulation of Weilna, transistors and model"""

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from weilna import intercept, model_bench, ngspice, run_report  # noqa: E402
from weilna.errors import MeasureError  # noqa: E402
from weilna.wrdata import read  # noqa: E402

RUN = ROOT / "build" / "signoff" / "weilna"
MODEL_BENCHES = ROOT / "benches" / "model"
LEVELS_DBM = [-50, -44, -38, -34, -31, -28, -26, -24, -22, -20, -18, -16]
TWO_TONE_DBM = [-50, -45, -40, -35, -30, -25, -20]


def log(message):
    print(f"compression: {message}", flush=True)


def run_files(corner):
    """Header, netlist, top and fitted card that the model bench of the last sign-off left at ``corner``."""
    folder = RUN / "spec" / "model" / corner
    files = [folder / name for name in ("header.spice", "cells.spice", "top.spice", "weilna_model.spice")]
    missing = [str(path.relative_to(ROOT)) for path in files if not path.is_file()]
    if missing:
        raise MeasureError(f"{', '.join(missing)} missing; run signoff run signoff/weilna.toml first")
    return files


def single_tone(deck, folder, levels):
    ngspice.run(model_bench.with_levels(deck, levels), folder)
    return [model_bench.tone_gain(folder / f"tone{level}.txt") for level in levels]


def output_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * 50)) + 30


def sweep(corner, out):
    header, cells, top, card_path = run_files(corner)
    card = card_path.read_text()
    folder = ROOT / "build" / "compression" / corner

    # transistors and model, one tone
    log(f"{corner}: transistors, {len(LEVELS_DBM)} levels")
    deck = model_bench.transistor_deck(MODEL_BENCHES / "tone.sp", "../../cells/weilna.spice", header, cells, top)
    transistors = single_tone(deck, folder / "transistors", LEVELS_DBM)
    log(f"{corner}: model, {len(LEVELS_DBM)} levels")
    deck = model_bench.model_deck(MODEL_BENCHES / "model_tone.sp", card, folder / "model")
    model = single_tone(deck, folder / "model", LEVELS_DBM)

    # model, two tones
    products = []
    for level in TWO_TONE_DBM:
        log(f"{corner}: model, two tones at {level} dBm")
        run_folder = folder / f"model_two_tone_{level}"
        deck = model_bench.model_deck(MODEL_BENCHES / "model_two_tone.sp", card, run_folder)
        ngspice.run(ngspice.set_parameter(deck, "tone_dbm", level), run_folder)
        data = read(run_folder / "two_tone.txt", ["time", "v(source)", "v(rf_out)"])
        products.append(intercept.two_tone_intercept(
            data["time"], data["v(source)"], data["v(rf_out)"], model_bench.LOW_TONE, model_bench.HIGH_TONE,
            model_bench.TWO_TONE_START, model_bench.TWO_TONE_WINDOW))
    return transistors, model, products


def write(corner, out, source, transistors, model, products):
    command = "make compression"
    path = out / f"compression_{corner}.csv"
    with path.open("w", newline="") as handle:
        handle.write(f"# made by: {command}\n# transistors ({source}) and the model card fitted in the same run, "
                     f"{corner}, transient tone at 2.44 GHz\n")
        writer = csv.writer(handle)
        writer.writerow(["input_dbm", "transistor_gain_db", "model_gain_db"])
        writer.writerows([level, f"{a:.4f}", f"{b:.4f}"] for level, a, b in zip(LEVELS_DBM, transistors, model))
    log(f"{corner}: wrote {path.relative_to(ROOT)}")

    path = out / f"intermodulation_{corner}.csv"
    with path.open("w", newline="") as handle:
        handle.write(f"# made by: {command}\n# model card fitted in signoff run signoff/weilna.toml, {corner}, "
                     f"two tones at 2.440 and 2.441 GHz\n")
        writer = csv.writer(handle)
        writer.writerow(["input_dbm", "tone_out_dbm", "third_order_out_dbm", "iip3_dbm"])
        writer.writerows([f"{p.input_dbm:.2f}", f"{output_dbm(p.fundamental):.3f}", f"{output_dbm(p.third_order):.3f}",
                          f"{p.iip3_dbm:.3f}"] for p in products)
    log(f"{corner}: wrote {path.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "ff_cold"])
    parser.add_argument("--out", type=Path, default=ROOT / "runs")
    arguments = parser.parse_args()

    try:
        source = run_report.bench_note(RUN, "model")
        arguments.out.mkdir(exist_ok=True)
        with ThreadPoolExecutor(len(arguments.corners)) as pool:
            results = list(pool.map(lambda corner: sweep(corner, arguments.out), arguments.corners))
    except MeasureError as error:
        print(f"compression: error: {error}", file=sys.stderr)
        return 1

    for corner, (transistors, model, products) in zip(arguments.corners, results):
        write(corner, arguments.out, source, transistors, model, products)
        for level, a, b in zip(LEVELS_DBM, transistors, model):
            log(f"{corner} {level:4d} dBm  transistors {a:7.3f} dB  model {b:7.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
