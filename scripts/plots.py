#!/usr/bin/env python3
"""Datasheet plots of the Weilna sign-off run"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))
from weilna import sparams, wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "weilna" / "spec"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SCHEMATIC_NOTE = ": simulated from the SPICE netlist, with no layout extracted"


def source_note():
    """Which blocks the run simulated as schematics, from its report."""
    report = json.loads((RUN.parent / "report.json").read_text())
    notes = report["checks"]["spec"]["notes"]
    schematic = sorted({name.strip() for note in notes if note.endswith(SCHEMATIC_NOTE)
                        for name in note[:-len(SCHEMATIC_NOTE)].split(",")})
    blocks = f"schematic {', '.join(schematic)}, the rest extracted" if schematic else "every block extracted"
    return f"{blocks}; signoff run signoff/weilna.toml"


def s_parameters(out, note):
    figure, (gain, match) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        network = sparams.load(RUN / "sp" / corner / "sp.s2p")
        gain.plot(network.f / 1e9, network.s_db[:, 1, 0], label=corner)
        match.plot(network.f / 1e9, network.s_db[:, 0, 0], label=corner)
    for axis, title, limit in ((gain, "S21 (dB)", 8), (match, "S11 (dB)", -8)):
        axis.axvspan(2.4, 2.4835, color="0.9")
        axis.axhline(limit, color="k", linestyle=":", linewidth=1)
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title)
        axis.grid(True, linewidth=0.3)
    gain.legend(fontsize=7)
    figure.suptitle(f"S-parameters at the five corners ({note})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "s_parameters.png", dpi=90)
    print(f"plots: wrote {(out / 's_parameters.png').relative_to(ROOT)}")


def startup(out, note):
    figure, (current, bias) = plt.subplots(1, 2, figsize=(9, 3.4))
    for run in ("reference", "late", "fast", "missing"):
        data = wrdata.read(RUN / "startup" / "tt" / f"startup_{run}.txt", ["time", "core", "vbs"])
        current.plot(data["time"] * 1e6, data["core"] * 1e6, label=run)
        bias.plot(data["time"] * 1e6, data["vbs"], label=run)
    bias.axhline(0.45, color="k", linestyle=":", linewidth=1)
    current.set_ylabel("core current (uA)")
    bias.set_ylabel("body-source bias (V)")
    for axis in (current, bias):
        axis.set_xlabel("time (us)")
        axis.grid(True, linewidth=0.3)
    current.set_ylim(-50, 1500)
    bias.legend(fontsize=7)
    figure.suptitle(f"Power-on at tt, four orders ({note})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "startup_tt.png", dpi=90)
    print(f"plots: wrote {(out / 'startup_tt.png').relative_to(ROOT)}")


def main():
    out = ROOT / "doc"
    out.mkdir(exist_ok=True)
    note = source_note()
    print(f"plots: {note}")
    s_parameters(out, note)
    startup(out, note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
