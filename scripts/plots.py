#!/usr/bin/env python3
"""Datasheet plots of the Weilna sign-off run"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from weilna import run_report, sparams, wrdata  # noqa: E402
from weilna.errors import MeasureError  # noqa: E402

RUN = ROOT / "build" / "signoff" / "weilna" / "spec"
RECORDS = ROOT / "runs"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LINEARITY_CORNERS = ["tt", "ff_cold"]
TWO_TONE_CORNERS = ["tt", "ss_hot"]
SLEEP_INPUT_CORNERS = ["tt", "ff_rhigh"]
STABILITY_CORNERS = CORNERS + ["ss_cold_rlow", "ff_hot_lowv", "ff_rhigh", "ss_hot_rlow"]


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {(out / name).relative_to(ROOT)}")


def read_record(path):
    """Columns of a recorded CSV in runs/, its comment lines and failed runs skipped."""
    if not path.is_file():
        raise MeasureError(f"{path.relative_to(ROOT)} missing; run its make target")
    with path.open() as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if not row.get("failure")]
    if not rows:
        raise MeasureError(f"{path.relative_to(ROOT)} holds no rows")
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0] if name != "failure"}


def decibels(network, row, column):
    return 20 * np.log10(np.abs(network.s[:, row, column]))


def s_parameters(out, note):
    figure, (gain, match) = plt.subplots(1, 2, figsize=(9, 3.6))
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        transistors = sparams.load(RUN / "model" / corner / "transistors_sp" / "sp.s2p")
        model = sparams.load(RUN / "model" / corner / "model_sp" / "sp.s2p")
        gain.plot(transistors.f / 1e9, decibels(transistors, 1, 0), color=colour, label=corner)
        gain.plot(model.f / 1e9, decibels(model, 1, 0), color=colour, linestyle="--", linewidth=1)
        match.plot(transistors.f / 1e9, decibels(transistors, 0, 0), color=colour, label=corner)
        match.plot(model.f / 1e9, decibels(model, 0, 0), color=colour, linestyle="--", linewidth=1)
    for axis, title, limit in ((gain, "S21 (dB)", 8), (match, "S11 (dB)", -8)):
        axis.axvspan(2.4, 2.4835, color="0.9")
        axis.axhline(limit, color="k", linestyle=":", linewidth=1)
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(f"{title}, transistors solid, model dashed", fontsize=9)
        axis.grid(True, linewidth=0.3)
    gain.legend(fontsize=7)
    figure.suptitle(f"S-parameters at the five corners ({note})", fontsize=9)
    save(figure, out, "s_parameters.png")


def modes(out, note):
    figure, (gain, match, current) = plt.subplots(1, 3, figsize=(11, 3.4))
    for colour, folder, label in (("C0", "tt", "lp low"), ("C3", "tt_lp_1", "lp high")):
        transistors = sparams.load(RUN / "model" / folder / "transistors_sp" / "sp.s2p")
        model = sparams.load(RUN / "model" / folder / "model_sp" / "sp.s2p")
        for axis, row in ((gain, 1), (match, 0)):
            axis.plot(transistors.f / 1e9, decibels(transistors, row, 0), color=colour, label=label)
            axis.plot(model.f / 1e9, decibels(model, row, 0), color=colour, linestyle="--", linewidth=1)
    for axis, title in ((gain, "S21 (dB)"), (match, "S11 (dB)")):
        axis.axvspan(2.4, 2.4835, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(f"{title} at tt, transistors solid, model dashed", fontsize=8)
        axis.grid(True, linewidth=0.3)
    gain.legend(fontsize=7)

    # core current through the mode bench, asleep shaded, lp high marked
    data = wrdata.read(RUN / "mode" / "tt" / "mode.txt", ["time", "core", "pd_level", "lp_level"])
    time = data["time"] * 1e6
    current.plot(time, data["core"] * 1e6, color="C0", linewidth=1)
    current.fill_between(time, 0, 800, where=data["pd_level"] > 0.5, color="0.85", linewidth=0)
    current.fill_between(time, 0, 800, where=data["lp_level"] > 0.5, color="C3", alpha=0.12, linewidth=0)
    current.set_ylim(0, 800)
    current.set_xlabel("time (us)")
    current.set_ylabel("core current (uA)")
    current.set_title("mode bench at tt: asleep grey, lp high red", fontsize=8)
    current.grid(True, linewidth=0.3)
    figure.suptitle(f"Both modes ({note})", fontsize=9)
    save(figure, out, "modes.png")


def noise_figure(out, note):
    with (RUN / "values.csv").open() as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "nf_2g44"]
    if not rows:
        raise MeasureError("values.csv holds no nf_2g44 row")
    figure, axis = plt.subplots(figsize=(7, 3.2))
    names = [row["where"] for row in rows]
    axis.bar(names, [float(row["value"]) for row in rows], color="C0")
    axis.axhline(5.5, color="k", linestyle=":", linewidth=1)
    axis.set_ylabel("noise figure at 2.44 GHz (dB)")
    axis.set_ylim(0, 6)
    axis.tick_params(axis="x", labelrotation=30, labelsize=7)
    axis.grid(True, axis="y", linewidth=0.3)
    figure.suptitle(f"Noise figure per corner, limit 5.5 dB ({note})", fontsize=9)
    save(figure, out, "noise_figure.png")


def linearity(out, note):
    figure, (gain, products) = plt.subplots(1, 2, figsize=(9, 3.6))
    for index, corner in enumerate(LINEARITY_CORNERS):
        colour = f"C{index}"
        record = read_record(RECORDS / f"compression_{corner}.csv")
        gain.plot(record["input_dbm"], record["transistor_gain_db"], "o-", color=colour, markersize=3,
                  label=f"{corner} transistors")
        gain.plot(record["input_dbm"], record["model_gain_db"], "--", color=colour, label=f"{corner} model")

        record = read_record(RECORDS / f"intermodulation_{corner}.csv")
        level, tone, third = record["input_dbm"], record["tone_out_dbm"], record["third_order_out_dbm"]
        intercept = record["iip3_dbm"][np.argmin(np.abs(level + 40))]
        gain_db = tone[0] - level[0]
        reach = np.array([level.min(), intercept])
        products.plot(level, tone, "o", color=colour, markersize=3)
        products.plot(level, third, "s", color=colour, markersize=3, label=f"{corner}, IIP3 {intercept:.1f} dBm")
        products.plot(reach, reach + gain_db, "-", color=colour, linewidth=0.8)
        products.plot(reach, intercept + gain_db + 3 * (reach - intercept), "-", color=colour, linewidth=0.8)
    gain.axvline(-28, color="k", linestyle=":", linewidth=1)
    gain.set_xlabel("input, available (dBm)")
    gain.set_ylabel("transducer gain at 2.44 GHz (dB)")
    gain.set_title("one tone; the cubic is fitted left of the dotted line", fontsize=9)
    gain.legend(fontsize=7)
    products.set_xlabel("input per tone, available (dBm)")
    products.set_ylabel("output per tone (dBm)")
    products.set_title("model, two tones at 2.440 and 2.441 GHz", fontsize=9)
    products.legend(fontsize=7)
    for axis in (gain, products):
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Compression and intermodulation (transistors: {note}; records in runs/)", fontsize=9)
    save(figure, out, "linearity.png")


def model_intercept(path):
    """The model's IIP3 that a two-tone record names in its comment lines."""
    for line in path.read_text().splitlines():
        if line.startswith("# model IIP3") and line.endswith(" dBm"):
            return float(line.split(":")[1].split()[0])
    raise MeasureError(f"{path.relative_to(ROOT)} names no model IIP3")


def two_tone(out):
    figure, (levels, slopes) = plt.subplots(1, 2, figsize=(9, 3.6))
    for index, corner in enumerate(TWO_TONE_CORNERS):
        colour = f"C{index}"
        path = RECORDS / f"two_tone_{corner}.csv"
        record = read_record(path)
        level, tone, third = record["input_dbm"], record["tone_out_dbm"], record["third_order_out_dbm"]
        model = model_intercept(path)
        gain_db = np.median(tone - level)
        reach = np.array([level.min(), model])
        levels.plot(level, tone, "o", color=colour, markersize=3)
        levels.plot(level, third, "s", color=colour, markersize=3, label=f"{corner} transistors")
        levels.plot(reach, reach + gain_db, "-", color=colour, linewidth=0.8)
        levels.plot(reach, model + gain_db + 3 * (reach - model), "--", color=colour, linewidth=0.8,
                    label=f"{corner} model, IIP3 {model:.1f} dBm")
        slopes.plot(level, record["iip3_dbm"], "o-", color=colour, markersize=3, label=f"{corner} transistors")
        slopes.axhline(model, color=colour, linestyle="--", linewidth=0.8, label=f"{corner} model")
    levels.set_xlabel("input per tone, available (dBm)")
    levels.set_ylabel("output per tone (dBm)")
    levels.set_title("tones and third-order products", fontsize=9)
    levels.legend(fontsize=7)
    slopes.set_xlabel("input per tone, available (dBm)")
    slopes.set_ylabel("intercept read at that level (dBm)")
    slopes.set_title("IIP3 from one level", fontsize=9)
    slopes.legend(fontsize=7)
    for axis in (levels, slopes):
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Transistor two-tone sweep at 2.44 and 2.46 GHz (records runs/two_tone_*.csv, make two-tone)",
                    fontsize=9)
    save(figure, out, "two_tone.png")


def sleep_input(out):
    figure, (supply, bias) = plt.subplots(1, 2, figsize=(9, 3.6))
    for index, corner in enumerate(SLEEP_INPUT_CORNERS):
        record = read_record(RECORDS / f"sleep_input_{corner}.csv")
        supply.semilogy(record["input_dbm"], record["supply_ua"], "o-", color=f"C{index}", markersize=3, label=corner)
        bias.plot(record["input_dbm"], record["vbs_peak_v"], "o-", color=f"C{index}", markersize=3, label=corner)
    bias.axhline(0.45, color="k", linestyle=":", linewidth=1)
    supply.set_ylabel("supply current from vdd, reference included (uA)")
    supply.set_title("mean over the last 100 ns of 1.5 us", fontsize=9)
    bias.set_ylabel("body-source bias, peak (V)")
    bias.set_title("over the same periods; dotted: 0.45 V", fontsize=9)
    for axis in (supply, bias):
        axis.axvline(-10, color="0.5", linewidth=1)
        axis.set_xlabel("input at 2.44 GHz, available (dBm)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Asleep with a tone on rf_in; grey: -10 dBm, the largest input asleep "
                    "(records runs/sleep_input_*.csv, make sleep-input)", fontsize=9)
    save(figure, out, "sleep_input.png")


def stability(out, note, corners=STABILITY_CORNERS):
    figure, axis = plt.subplots(figsize=(7, 3.2))
    for corner in corners:
        network = sparams.load(RUN / "stability" / corner / "stability.s2p")
        axis.semilogx(network.f / 1e9, sparams.stability_mu(network), label=corner, linewidth=1)
    axis.axhline(1, color="k", linestyle=":", linewidth=1)
    axis.axvspan(2.4, 2.4835, color="0.9")
    axis.set_ylim(0.99, 1.3)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("stability factor mu")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.suptitle(f"Edwards-Sinsky mu with 50 ohm ports ({note})", fontsize=9)
    save(figure, out, "stability.png")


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
    peak = max(line.get_ydata().max() for line in current.get_lines())
    current.set_ylim(-50, 1.08 * peak)
    bias.legend(fontsize=7)
    figure.suptitle(f"Power-on at tt, four orders ({note})", fontsize=9)
    save(figure, out, "startup_tt.png")


def powerdown(out, note):
    data = wrdata.read(RUN / "powerdown" / "tt" / "powerdown.txt", ["time", "core", "vbs", "pd_level"])
    time = data["time"] * 1e6
    figure, (current, bias) = plt.subplots(1, 2, figsize=(9, 3.4))
    current.plot(time, data["core"] * 1e6, label="core current")
    bias.plot(time, data["vbs"], label="body-source bias")
    for axis in (current, bias):
        axis.fill_between(time, 0, 1, where=data["pd_level"] > 0.5, color="0.9", transform=axis.get_xaxis_transform(),
                          label="pd high")
        axis.set_xlabel("time (us)")
        axis.grid(True, linewidth=0.3)
    bias.axhline(0.45, color="k", linestyle=":", linewidth=1)
    current.set_ylabel("core current (uA)")
    bias.set_ylabel("body-source bias (V)")
    current.legend(fontsize=7, loc="upper right")
    figure.suptitle(f"Power-down at tt: power-on asleep, wake, sleep with -10 dBm at rf_in, wake\n({note})",
                    fontsize=9)
    save(figure, out, "powerdown_tt.png")


def s11_asleep(out, note):
    record = read_record(RECORDS / "s11_asleep.csv")
    corners = [name[len("s11_"):-len("_db")] for name in record if name.startswith("s11_")]
    figure, axis = plt.subplots(figsize=(7, 3.2))
    for index, corner in enumerate(corners):
        awake = sparams.load(RUN / "sp" / corner / "sp.s2p")
        axis.plot(awake.f / 1e9, decibels(awake, 0, 0), color=f"C{index}", label=f"{corner} awake")
        axis.plot(record["frequency_ghz"], record[f"s11_{corner}_db"], "--", color=f"C{index}",
                  label=f"{corner} asleep")
    axis.axvspan(2.4, 2.4835, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.suptitle(f"Input match awake ({note}) and asleep (runs/s11_asleep.csv, make s11-asleep)", fontsize=9)
    save(figure, out, "s11_asleep.png")


def main():
    out = ROOT / "doc"
    try:
        def note(bench):
            return f"{run_report.bench_note(RUN.parent, bench)}; signoff run signoff/weilna.toml"

        print(f"plots: {note('sp')}")
        s_parameters(out, note("sp"))
        noise_figure(out, note("noise"))
        modes(out, note("mode"))
        startup(out, note("startup"))
        powerdown(out, note("powerdown"))
        s11_asleep(out, note("sp"))
        stability(out, note("stability"))
        linearity(out, note("model"))
        two_tone(out)
        sleep_input(out)
    except MeasureError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
