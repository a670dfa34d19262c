"""Batch ngspice runs with their logs checked."""

import re
import subprocess
from pathlib import Path

from weilna.errors import MeasureError

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such (vector|command)|"
                   r"is not a valid|undefined parameter|unable to open|too (few|many) parameters|singular matrix|"
                   r"(dc|gmin|source) stepping failed|iteration limit reached|could not find|unknown (model|subckt)",
                   re.I | re.M)


class SimulationError(MeasureError):
    """ngspice failed or reported an error."""


def run(deck, folder):
    """Write ``deck`` to FOLDER/run.sp, run it there and return the log; raise on any error line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    problems = list(dict.fromkeys(line.strip() for line in log.splitlines() if ERROR.search(line)))
    if problems:
        raise SimulationError(f"{folder / 'run.sp'}: {'; '.join(problems[:3])}")
    if done.returncode:
        raise SimulationError(f"{folder / 'run.sp'}: ngspice exited with {done.returncode}")
    return log


def set_parameter(deck, name, value):
    """The deck with its one line `.param NAME=...` set to ``value``."""
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.M | re.I)
    if len(pattern.findall(deck)) != 1:
        raise MeasureError(f"the deck must hold exactly one line '.param {name}=...'")
    return pattern.sub(f".param {name}={value}", deck)


def replace_include(deck, include, lines):
    """The deck with its one line `.include INCLUDE` replaced by ``lines``."""
    pattern = re.compile(rf"^\.include\s+{re.escape(include)}\s*$", re.M | re.I)
    if len(pattern.findall(deck)) != 1:
        raise MeasureError(f"the deck must hold exactly one line '.include {include}'")
    return pattern.sub(lambda _: "\n".join(lines), deck)
