#!/usr/bin/env python3
"""Results table, model cards and parameter table of the Weilna sign-off run"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from weilna import run_report  # noqa: E402
from weilna.errors import MeasureError  # noqa: E402
from weilna.model_bench import mode_name  # noqa: E402

RUN = ROOT / "build" / "signoff" / "weilna"
CARD = re.compile(r"^\.model\s+weilna\s+weilna_model\s+(.*)$", re.M)
WHERE = re.compile(r"^(\w+)(?: lp=([01](?:\.0*)?))?$")

# column, card parameter, scale to the column's unit
COLUMNS = [
    ("R in (ohm)", "r_in", 1),
    ("L in (nH)", "l_in", 1e9),
    ("C in (fF)", "c_in", 1e15),
    ("gm (mS)", "gm", 1e3),
    ("a3 (1/V2)", "a3", 1),
    ("R tank (ohm)", "r_tank", 1),
    ("L tank (nH)", "l_tank", 1e9),
    ("C tank (fF)", "c_tank", 1e15),
    ("en (nV/rtHz)", "en", 1e9),
    ("in (pA/rtHz)", "in", 1e12),
]


def values():
    """The rows of the run's values.csv."""
    path = RUN / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path.relative_to(ROOT)} missing; run signoff run signoff/weilna.toml first")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def by_corner(records, names):
    """Figures of the named rows at each corner, in the order of the run's values, samples left out."""
    figures = {}
    for row in records:
        if row["row"] in names and "sample" not in row["where"]:
            try:
                figures.setdefault(row["where"], {})[row["row"]] = float(row["value"])
            except ValueError:
                raise MeasureError(f"values.csv: {row['row']} at {row['where']} reads {row['value']!r}") from None
    missing = [f"{corner} {name}" for corner, values in figures.items() for name in names if name not in values]
    if not figures or missing:
        raise MeasureError(f"values.csv lacks {', '.join(missing) or ' and '.join(names)} values")
    return figures


def corner_mode(where):
    """Corner and lp of a row's where, such as 'tt' or 'tt lp=1'; lp is low where the row leaves it."""
    match = WHERE.match(where)
    if not match:
        raise MeasureError(f"values.csv: {where!r} is no corner with or without lp")
    return match.group(1), match.group(2) is not None and float(match.group(2)) == 1


def card(runs, where):
    """The parameters of the card that the model bench left in its run for ``where``."""
    corner, lp = corner_mode(where)
    path = runs / re.sub(r"[ =]", "_", where) / "weilna_model.spice"
    if not path.is_file():
        raise MeasureError(f"{path} missing")
    text = path.read_text()

    # refuse a card of another corner or mode, so that a stale run cannot pass under the wrong name
    heading = f"* Weilna model card for corner {corner}, {mode_name(lp)}"
    if text.splitlines()[:1] != [heading]:
        raise MeasureError(f"{path} does not begin with '{heading}'")
    match = CARD.search(text)
    if not match:
        raise MeasureError(f"{path} holds no .model weilna card")
    return dict(field.split("=", 1) for field in match.group(1).split())


def model_cards(runs, wheres):
    """Card name and parameters for each where, each corner's lp low card before its lp high one."""
    named = {}
    for where in wheres:
        corner, lp = corner_mode(where)
        named[corner, lp] = (f"weilna_{corner}_lp" if lp else f"weilna_{corner}", where, card(runs, where))
    corners = list(dict.fromkeys(corner for corner, _ in named))
    return [named[corner, lp] for corner in corners for lp in (False, True) if (corner, lp) in named]


CONFIGS = [ROOT / "signoff" / "weilna.limits.toml", ROOT / "signoff" / "weilna.toml"]
MODEL_ROWS = ("iip3", "lp_iip3", "model_agreement", "model_agreement_lp")


def row_benches():
    """The bench of each row of the configuration, from its figure."""
    benches = {}
    for path in CONFIGS:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            benches[spec["name"]] = spec["figure"].split(".")[0]
    return benches


def source(name, bench, notes):
    """What a row's run simulated, in the datasheet's words."""
    if bench not in notes:
        raise MeasureError(f"row {name}: the run has no {bench} bench")
    note = notes[bench]
    words = {"macro weilna_core extracted": "macro extraction", "every block extracted": "block extractions"}
    text = words.get(note, note.replace(" extracted", " extraction") if note.count(" ") == 1 else note)
    return f"model fitted to the {text}" if name in MODEL_ROWS else text


def results(records, notes):
    """The run's table.md as rows of name, limit, typical, worst and where, stretch and source."""
    table = RUN / "spec" / "table.md"
    if not table.is_file():
        raise MeasureError(f"{table.relative_to(ROOT)} missing; run signoff run signoff/weilna.toml first")
    lines = [line.strip().strip("|").split("|") for line in table.read_text().splitlines()
             if line.startswith("|") and not line.startswith("|---")]
    if not lines or [cell.strip() for cell in lines[0]][:5] != ["Row", "Limit", "Worst", "Unit", "Where"]:
        raise MeasureError(f"{table.relative_to(ROOT)}: no table with the columns Row, Limit, Worst, Unit, Where")
    names = list(dict.fromkeys(record["row"] for record in records))
    if len(names) != len(lines) - 1:
        raise MeasureError(f"{table.relative_to(ROOT)} has {len(lines) - 1} rows, values.csv {len(names)}")

    benches = row_benches()
    rows = []
    for name, cells in zip(names, lines[1:]):
        about, limit, worst, unit, where, _, _, status = (cell.strip() for cell in cells)
        typical = [record["value"] for record in records if record["row"] == name
                   and record["where"].split()[:1] == ["tt"] and "sample" not in record["where"]]
        if name not in benches:
            raise MeasureError(f"row {name} is in no configuration")
        text = source(name, benches[name], notes)
        if "sample" in where:
            text += ", 20 samples"
        rows.append([about[0].upper() + about[1:], f"{limit} {unit}".replace("no limit", "").strip(),
                     f"{float(typical[0]):.4g} {unit}" if typical else "",
                     f"{float(worst):.4g} {unit} ({where})", text, "stretch" in status])
    return rows


# power-down rows, one column each, and their format
POWERDOWN = [
    ("Sleep current (uA)", "pd_supply_ua", "{:.3g}"),
    ("Wake time (us)", "wake_us", "{:.2f}"),
    ("Woken current error (%)", "wake_current_error_pct", "{:.2g}"),
    ("Body after wake (V)", "wake_body_v", "{:.3f}"),
    ("Body-source peak (V)", "wake_vbs_v", "{:.3f}"),
    ("Reference headroom (V)", "iref_headroom_wake_v", "{:.3f}"),
]


# stability rows, over the whole sweep and above 1 GHz
STABILITY = [
    ("Least mu, 10 MHz to 20 GHz", "stability_mu", "{:.7f}"),
    ("Least mu, 1 to 20 GHz", "stability_mu_above_1g", "{:.4f}"),
]

# supply current peaks
PEAK_CURRENT = [
    ("Peak at power-on (mA)", "supply_peak_power_on", "{:.2f}"),
    ("Peak at wake (mA)", "supply_peak_wake", "{:.2f}"),
]


# both modes side by side: quantity, unit, format, the worse direction, rows with lp low, rows with lp high
MODES = [
    ("Power at tt", "mW", "{:.3f}", "most", ["power"], ["lp_power"]),
    ("Core current at tt", "uA", "{:.0f}", "most", ["core_current_typical"], ["lp_core_current_typical"]),
    ("S21, least over the band", "dB", "{:.2f}", "least", ["s21_band"], ["lp_s21_band", "lp_s21_worst"]),
    ("S11, greatest over the band", "dB", "{:.1f}", "most", ["s11_band"], ["lp_s11_band", "lp_s11_worst"]),
    ("NF at 2.44 GHz", "dB", "{:.2f}", "most", ["nf_2g44"], ["lp_nf_2g44", "lp_nf_worst"]),
    ("IIP3 from the model", "dBm", "{:.1f}", "least", ["iip3"], ["lp_iip3"]),
    ("Settling from power-on", "us", "{:.2f}", "most", ["settling"], ["lp_settling"]),
]


def mode_cell(records, names, form, worse):
    """Typical and worst of the named rows, with the worst's corner, for one mode's column pair."""
    found = [(float(record["value"]), record["where"]) for record in records
             if record["row"] in names and "sample" not in record["where"]]
    if not found:
        raise MeasureError(f"values.csv lacks {' and '.join(names)} values")
    typical = [value for value, where in found if where.split()[0] == "tt"]
    value, where = (min if worse == "least" else max)(found)
    corner = where.split()[0]
    return [form.format(typical[0]) if typical else "", f"{form.format(value)} ({corner})"]


def mode_rows(records):
    """Both modes side by side, typical and worst of each quantity."""
    return [[f"{title} ({unit})"] + mode_cell(records, normal, form, worse) + mode_cell(records, half, form, worse)
            for title, unit, form, worse, normal, half in MODES]


# mode changes by corner
MODE_CHANGES = [
    ("Change time (us)", "mode_change_us", "{:.2f}"),
    ("Current error (%)", "mode_current_error_pct", "{:.2g}"),
    ("Body-source peak (V)", "mode_vbs_v", "{:.3f}"),
]


def corner_rows(records, columns):
    """The named rows at each corner, one column each, formatted for the datasheet."""
    figures = by_corner(records, [name for _, name, _ in columns])
    return [[f"``{corner}``"] + [form.format(values[name]) for _, name, form in columns]
            for corner, values in figures.items()]


def parameter_table(cards, figures, lp, comment):
    """The fitted parameters of one mode by corner, with the S21 error and the IIP3."""
    header = ["Card"] + [title for title, _, _ in COLUMNS] + ["S21 error (dB)", "IIP3 (dBm)"]
    rows = []
    for name, where, parameters in cards:
        if corner_mode(where)[1] != lp:
            continue
        row = [f"``{name}``"] + [f"{float(parameters[key]) * scale:.4g}" for _, key, scale in COLUMNS]
        if lp:
            row += [f"{figures[where]['model_agreement_lp']:.2f}", f"{figures[where]['lp_iip3']:.1f}"]
        else:
            row += [f"{figures[where]['model_agreement']:.2f}", f"{figures[where]['iip3']:.1f}"]
        rows.append(row)
    return rst_table(header, rows, comment)


def rst_table(header, rows, comment):
    table = [f".. {comment}", "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        table.append(f"   * - {cells[0]}")
        table.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(table) + "\n"


def main():
    try:
        notes = run_report.bench_notes(RUN)
        note = "; ".join(f"{text}: {', '.join(sorted(bench for bench in notes if notes[bench] == text))}"
                         for text in sorted(set(notes.values())))
        records = values()
        figures = by_corner(records, ["iip3", "model_agreement"])
        figures.update(by_corner(records, ["model_agreement_lp", "lp_iip3"]))
        cards = model_cards(RUN / "spec" / "model", figures)
        table = results(records, notes)
        sleep = corner_rows(records, POWERDOWN)
        stability = corner_rows(records, STABILITY)
        peak_current = corner_rows(records, PEAK_CURRENT)
        modes = mode_rows(records)
        mode_changes = corner_rows(records, MODE_CHANGES)
    except MeasureError as error:
        print(f"datasheet_tables: error: {error}", file=sys.stderr)
        return 1

    # cards for ngspice
    out = ROOT / "doc" / "weilna_model.spice"
    lines = ["* Weilna model cards, two for each sign-off corner: weilna_CORNER with lp low (full power)",
             "* and weilna_CORNER_lp with lp high (half power)",
             "* written by scripts/datasheet_tables.py (make plots) from the model bench of",
             f"* signoff run signoff/weilna.toml ({note})"]
    for name, _, parameters in cards:
        fields = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f".model {name} weilna_model {fields}")
    out.write_text("\n".join(lines) + "\n")
    print(f"datasheet_tables: wrote {out.relative_to(ROOT)}")

    # results for the datasheet
    comment = f"Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml ({note})."
    out = ROOT / "doc" / "results.rst"
    header = ["Row", "Limit", "Typical", "Worst (where)", "Source"]
    binding = [row[:5] for row in table if not row[5]]
    stretch = [row[:5] for row in table if row[5]]
    out.write_text(rst_table(header, binding, comment) + "\nStretch rows, printed and gating nothing:\n\n"
                   + rst_table(header, stretch, comment))
    print(f"datasheet_tables: wrote {out.relative_to(ROOT)}")

    # power-down rows by corner for the datasheet
    out = ROOT / "doc" / "powerdown.rst"
    out.write_text(rst_table(["Corner"] + [title for title, _, _ in POWERDOWN], sleep, comment))
    print(f"datasheet_tables: wrote {out.relative_to(ROOT)}")

    # stability by corner for the datasheet
    out = ROOT / "doc" / "stability.rst"
    out.write_text(rst_table(["Corner"] + [title for title, _, _ in STABILITY], stability, comment))
    print(f"datasheet_tables: wrote {out.relative_to(ROOT)}")

    # supply current peaks by corner for the datasheet
    out = ROOT / "doc" / "peak_current.rst"
    out.write_text(rst_table(["Corner"] + [title for title, _, _ in PEAK_CURRENT], peak_current, comment))
    print(f"datasheet_tables: wrote {out.relative_to(ROOT)}")

    # both modes side by side, and the mode changes by corner, for the datasheet
    out = ROOT / "doc" / "modes.rst"
    header = ["Quantity", "lp low, tt", "lp low, worst", "lp high, tt", "lp high, worst"]
    out.write_text(rst_table(header, modes, comment))
    print(f"datasheet_tables: wrote {out.relative_to(ROOT)}")
    out = ROOT / "doc" / "mode_changes.rst"
    out.write_text(rst_table(["Corner"] + [title for title, _, _ in MODE_CHANGES], mode_changes, comment))
    print(f"datasheet_tables: wrote {out.relative_to(ROOT)}")

    # model parameters for the datasheet
    out = ROOT / "doc" / "model_parameters.rst"
    out.write_text("With lp low (full power):\n\n" + parameter_table(cards, figures, False, comment)
                   + "\nWith lp high (half power):\n\n" + parameter_table(cards, figures, True, comment))
    print(f"datasheet_tables: wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
