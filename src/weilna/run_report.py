"""What a signoff run simulated, from its report."""

import json
import re
from pathlib import Path

from weilna.errors import MeasureError

SCHEMATIC_NOTE = ": simulated from the SPICE netlist, with no layout extracted"
MACROS = ("weilna_core", "weilna_ip")


def blocks_note(report):
    """'schematic X, the rest extracted' or 'every block extracted', from report.json's spec notes."""
    report = Path(report)
    try:
        notes = json.loads(report.read_text())["checks"]["spec"]["notes"]
    except FileNotFoundError:
        raise MeasureError(f"{report}: no such file, run signoff first") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{report}: no spec notes ({error})") from None
    schematic = sorted({name.strip() for note in notes if note.endswith(SCHEMATIC_NOTE)
                        for name in note[:-len(SCHEMATIC_NOTE)].split(",")})
    return f"schematic {', '.join(schematic)}, the rest extracted" if schematic else "every block extracted"


def netlist_note(cells):
    """The same note from the cells netlist that signoff hands a command bench.

    signoff heads each cell of that netlist with a comment line naming the cell, followed by
    ', extracted by Magic' where the layout was extracted.
    """
    cells = Path(cells)
    if not cells.is_file():
        raise MeasureError(f"{cells}: no such file")
    heads = re.findall(r"^\* (\w+)(, extracted by Magic)?\s*\n\.subckt (\w+)", cells.read_text(), re.M | re.I)
    named = [(name, extracted) for name, extracted, subcircuit in heads if name.lower() == subcircuit.lower()]
    if not named:
        raise MeasureError(f"{cells}: no cell is headed by its name")
    schematic = sorted(name for name, extracted in named if not extracted)
    macros = sorted(name for name, extracted in named if extracted and name.lower() in MACROS)
    if schematic:
        return f"schematic {', '.join(schematic)}, the rest extracted"
    if macros:
        return f"macro {', '.join(macros)} extracted"
    if len(named) == 1:
        return f"{named[0][0]} extracted"
    return "every block extracted"


def bench_notes(run):
    """The netlist note of each bench of a signoff run folder, read from its first corner's cells."""
    run = Path(run)
    notes = {}
    for bench in sorted(path for path in (run / "spec").glob("*") if path.is_dir()):
        cells = sorted(bench.glob("*/cells.spice"))
        if not cells:
            raise MeasureError(f"{bench}: no run holds a cells.spice")
        notes[bench.name] = netlist_note(cells[0])
    if not notes:
        raise MeasureError(f"{run}: no bench folders under spec/")
    return notes


def bench_note(run, bench):
    """The netlist note of one bench of a signoff run folder."""
    notes = bench_notes(run)
    if bench not in notes:
        raise MeasureError(f"{run}: the run has no {bench} bench")
    return notes[bench]
