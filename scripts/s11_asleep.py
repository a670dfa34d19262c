#!/usr/bin/env python3
"""Input match asleep, recorded from the sp_asleep bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from weilna import run_report, sparams  # noqa: E402
from weilna.errors import MeasureError  # noqa: E402

RUN = ROOT / "build" / "signoff" / "weilna.sim.sp_asleep"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--out", type=Path, default=ROOT / "runs" / "s11_asleep.csv")
    arguments = parser.parse_args()

    # read each corner's record
    columns, frequency, source = {}, None, None
    try:
        for corner in CORNERS:
            folder = arguments.run / "spec" / "sp_asleep" / corner
            network = sparams.load(folder / "sp.s2p")
            if frequency is not None and not np.array_equal(network.f, frequency):
                raise MeasureError(f"{corner}: frequencies differ from {CORNERS[0]}'s")
            frequency = network.f
            columns[corner] = 20 * np.log10(np.abs(network.s[:, 0, 0]))
            source = run_report.netlist_note(folder / "cells.spice")
            print(f"s11_asleep: {corner}: S11 at most {columns[corner].max():.2f} dB")
    except MeasureError as error:
        print(f"s11_asleep: error: {error}", file=sys.stderr)
        return 1

    # write the record
    with arguments.out.open("w") as handle:
        handle.write("# made by: make s11-asleep\n"
                     f"# S11 in dB with pd high, {source}, sp_asleep bench\n")
        handle.write(",".join(["frequency_ghz"] + [f"s11_{corner}_db" for corner in CORNERS]) + "\n")
        for index, value in enumerate(frequency):
            handle.write(",".join([f"{value / 1e9:.4f}"] + [f"{columns[corner][index]:.3f}" for corner in CORNERS])
                         + "\n")
    print(f"s11_asleep: wrote {arguments.out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
