"""What a signoff run simulated, from its netlists."""

import re
from pathlib import Path

from weilna.errors import MeasureError

MACROS = ("weilna_core", "weilna_ip")


def netlist_note(cells):
    """The same note from the cells netlist that signoff hands a command bench.

    signoff heads each cell of that netlist with a comment line naming the cell, followed by
    ', extracted by Magic' where the layout was extracted. A schematic's own subcircuit may come
    after the leaves that its file includes.
    """
    cells = Path(cells)
    if not cells.is_file():
        raise MeasureError(f"{cells}: no such file")
    text = cells.read_text()
    heads = re.finditer(r"^\* (\w+)(, extracted by Magic)?[ \t]*$", text, re.M | re.I)
    named = [(head[1], head[2]) for head in heads
             if re.search(rf"^\.subckt {re.escape(head[1])}\b", text[head.end():], re.M | re.I)]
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


def bench_note(run, bench):
    """The netlist note of one bench of a signoff run folder, read from its first corner's cells."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{run}: the run has no {bench} bench")
    cells = sorted(folder.glob("*/cells.spice"))
    if not cells:
        raise MeasureError(f"{folder}: no run holds a cells.spice")
    return netlist_note(cells[0])


def bench_notes(run):
    """The netlist note of each bench of a signoff run folder."""
    benches = sorted(path.name for path in (Path(run) / "spec").glob("*") if path.is_dir())
    if not benches:
        raise MeasureError(f"{run}: no bench folders under spec/")
    return {bench: bench_note(run, bench) for bench in benches}
