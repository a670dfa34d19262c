"""What a signoff run simulated, from its report."""

import json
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
