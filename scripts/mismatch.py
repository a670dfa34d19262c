#!/usr/bin/env python3
"""Core current spread over the mismatch samples of a sign-off run"""

import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "weilna" / "spec" / "startup"
FIGURE = re.compile(r"^(core_ua|body_v) = ([-+0-9.eE]+)$", re.M)


def main():
    samples = sorted(RUN.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        print(f"mismatch: no samples under {RUN.relative_to(ROOT)}; run signoff first", file=sys.stderr)
        return 1
    rows = []
    for folder in samples:
        text = (folder / "post.log").read_text() + (folder / "run.log").read_text()
        figures = dict(FIGURE.findall(text))
        if set(figures) != {"core_ua", "body_v"}:
            print(f"mismatch: {folder.name} lacks core_ua or body_v", file=sys.stderr)
            return 1
        rows.append((folder.name.rsplit("_", 1)[1], float(figures["core_ua"]), float(figures["body_v"])))
        print(f"mismatch: sample {rows[-1][0]}: {rows[-1][1]:.1f} uA, body {rows[-1][2]:.3f} V")

    currents = [row[1] for row in rows]
    mean, sigma = statistics.mean(currents), statistics.stdev(currents)
    out = ROOT / "runs" / "core_current_mismatch.md"
    out.parent.mkdir(exist_ok=True)
    lines = ["# Core current over the mismatch samples", "",
             f"Made by `python3 scripts/mismatch.py` from the startup runs of `signoff run signoff/weilna.toml`,",
             f"core, replica, OTA and clamp extracted, bias schematic, tt, {len(rows)} samples with the tool's fixed seeds.", "",
             "| Sample | Core current (uA) | Body (V) |", "|---|---|---|"]
    lines += [f"| {sample} | {current:.1f} | {body:.3f} |" for sample, current, body in rows]
    lines += ["", f"Mean {mean:.1f} uA, sigma {sigma:.1f} uA ({100 * sigma / mean:.1f}%), "
              f"least {min(currents):.1f} uA, greatest {max(currents):.1f} uA.", ""]
    out.write_text("\n".join(lines))
    print(f"mismatch: mean {mean:.1f} uA, sigma {100 * sigma / mean:.1f}%; wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
