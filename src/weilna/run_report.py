"""What a signoff run simulated, from its report."""

import json
import re
from pathlib import Path

from weilna.errors import MeasureError

SCHEMATIC_NOTE = ": simulated from the SPICE netlist, with no layout extracted"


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
    return f"schematic {', '.join(schematic)}, the rest extracted" if schematic else "every block extracted"
