#!/usr/bin/env python3
"""Check of the Weilna xschem symbol"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SYMBOLS = ROOT / "xschem"
EXAMPLE = SYMBOLS / "weilna_example.sch"
SUBCIRCUIT = ROOT / "cells" / "weilna.spice"
OUT = ROOT / "build" / "xschem"
NETLIST = OUT / "weilna_example.spice"
MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
INSTANCE = "x1"
CELL = "weilna"
PREFIX = "weilna_example:"

# ngspice settings that the kit asks for (libs.tech/ngspice/spinit), as signoff writes them
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# what the IP gives at tt, 1.2 V, lp low: 0.884 mA with iref, S21 11.0 dB and S11 -10.1 dB
# for the schematic cells; the limits are the datasheet's
SUPPLY_MA = 0.89
SUPPLY_TOLERANCE = 0.10
S21_MIN_DB = 8.0
S11_MAX_DB = -8.0
FIGURES = ("supply_current_ma", "vss_current_ma", "s21_db", "s11_db")

# lines of an ngspice log that mean the run went wrong
NGSPICE_ERROR = re.compile(
    r"\berror\b|fatal|can't find|cannot find|could not|not found|unknown subckt|no such|"
    r"singular matrix|timestep too small|simulation interrupted|aborted", re.IGNORECASE)
# lines of xschem's output and netlist that mean the netlist is not whole
XSCHEM_ERROR = re.compile(r"\berror\b|is missing|not found|cannot|can't", re.IGNORECASE)


class CheckError(Exception):
    """A step of the check failed; its text says which and why."""


def say(text):
    print(f"xschem-check: {text}", flush=True)


def statements(text):
    """Netlist lines without comments, continuations joined, each split into tokens."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def subckt_pins(text, cell=CELL):
    """The pins of ``.subckt CELL`` in a netlist, in order; parameters are left out."""
    for tokens in statements(text):
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell:
            pins = []
            for token in tokens[2:]:
                if "=" in token or token.lower().startswith("params:"):
                    break
                pins.append(token.lower())
            if not pins:
                raise CheckError(f".subckt {cell} has no pins")
            return pins
    raise CheckError(f"no .subckt {cell} line")


def instance_tokens(text, name=INSTANCE):
    """The tokens of the one instance line named NAME in a netlist, lower case."""
    found = [tokens for tokens in statements(text) if tokens[0].lower() == name]
    if len(found) != 1:
        raise CheckError(f"{len(found)} instance lines named {name} in the netlist, not one")
    return [token.lower() for token in found[0]]


def pin_order_error(tokens, pins, cell=CELL):
    """Why the instance line does not match the subcircuit's pins, or None if it does.

    The example names every net after the pin it meets, so the nets of a right instance line
    are the subcircuit's pins, in the subcircuit's order.
    """
    if len(tokens) < 2 or tokens[-1] != cell:
        return f"the instance line does not end in the subcircuit name {cell}: {' '.join(tokens)}"
    nets = tokens[1:-1]
    if nets == pins:
        return None
    if len(nets) != len(pins):
        return f"the instance line has {len(nets)} nets, the subcircuit {len(pins)} pins"
    wrong = ", ".join(f"position {i + 1}: {net} where the subcircuit has {pin}"
                      for i, (net, pin) in enumerate(zip(nets, pins)) if net != pin)
    return f"pin order differs from .subckt {cell} ({wrong})"


def parse_figures(log, names=FIGURES):
    """The figures that the example echoes, ``weilna_example: NAME VALUE``, as floats.

    A figure missing, given twice, or not a finite number fails.
    """
    figures = {}
    for line in log.splitlines():
        if not line.startswith(PREFIX):
            continue
        fields = line[len(PREFIX):].split()
        if len(fields) != 2:
            raise CheckError(f"garbled figure line: {line!r}")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise CheckError(f"garbled value of {name}: {text!r}") from None
        if not math.isfinite(value):
            raise CheckError(f"{name} is not a finite number: {text!r}")
        if name in figures:
            raise CheckError(f"{name} is given twice")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise CheckError(f"the run gave no {', '.join(missing)}")
    return figures


def judge(figures):
    """One line per figure with its limit, and whether every figure is met."""
    low, high = SUPPLY_MA * (1 - SUPPLY_TOLERANCE), SUPPLY_MA * (1 + SUPPLY_TOLERANCE)
    supply = figures["supply_current_ma"]
    rows = [
        ("supply current", f"{supply:.4f} mA", f"{low:.3f} to {high:.3f} mA", low <= supply <= high),
        ("current out of vss", f"{figures['vss_current_ma']:.4f} mA", "the supply current within 1%",
         abs(figures["vss_current_ma"] - supply) <= 0.01 * abs(supply)),
        ("S21 at 2.44 GHz", f"{figures['s21_db']:.2f} dB", f"at least {S21_MIN_DB:g} dB",
         figures["s21_db"] >= S21_MIN_DB),
        ("S11 at 2.44 GHz", f"{figures['s11_db']:.2f} dB", f"at most {S11_MAX_DB:g} dB",
         figures["s11_db"] <= S11_MAX_DB),
    ]
    lines = [f"{name}: {value} ({limit}) {'met' if ok else 'FAILED'}" for name, value, limit, ok in rows]
    return lines, all(ok for *_, ok in rows)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise CheckError(f"{name} is not on PATH")
    return path


def netlist(xschem):
    """Netlist the example into build/xschem/ and return the netlist's text."""
    home = OUT / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    NETLIST.unlink(missing_ok=True)
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "-o", str(OUT),
               "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{SYMBOLS}", str(EXAMPLE)]
    say(f"netlisting {EXAMPLE.relative_to(ROOT)} with xschem into {OUT.relative_to(ROOT)}/")
    try:
        result = subprocess.run(command, cwd=OUT, env=dict(os.environ, HOME=str(home)), stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise CheckError("xschem did not finish in 120 s") from None
    output = result.stdout + result.stderr
    (OUT / "xschem.log").write_text(output)
    if result.returncode != 0:
        raise CheckError(f"xschem exited with {result.returncode}:\n{output}")
    if not NETLIST.exists():
        raise CheckError(f"xschem wrote no {NETLIST.relative_to(ROOT)}:\n{output}")
    text = NETLIST.read_text()
    bad = [line for line in (output + text).splitlines() if XSCHEM_ERROR.search(line)]
    if bad:
        raise CheckError("netlisting error:\n" + "\n".join(bad))
    return text


def simulate(ngspice):
    """Run the netlist with ngspice in build/xschem/ and return its log."""
    (OUT / ".spiceinit").write_text(SPICEINIT)
    log_path = OUT / "weilna_example.log"
    say(f"running {NETLIST.relative_to(ROOT)} with ngspice at tt, 1.2 V (op, then sp at 2.44 GHz)")
    try:
        result = subprocess.run([ngspice, "-b", NETLIST.name], cwd=OUT, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise CheckError("ngspice did not finish in 600 s") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    bad = [line for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if result.returncode != 0:
        shown = bad or log.splitlines()[-10:]
        raise CheckError(f"ngspice exited with {result.returncode}, see {log_path.relative_to(ROOT)}:\n"
                         + "\n".join(shown))
    if bad:
        raise CheckError(f"ngspice error, see {log_path.relative_to(ROOT)}:\n" + "\n".join(bad))
    return log


def main():
    try:
        xschem, ngspice = tool("xschem"), tool("ngspice")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CheckError("PDK_ROOT is not set; the example loads $PDK_ROOT/" + MODEL_LIBRARY)
        if not (Path(pdk_root) / MODEL_LIBRARY).is_file():
            raise CheckError(f"no model library {Path(pdk_root) / MODEL_LIBRARY}")
        OUT.mkdir(parents=True, exist_ok=True)

        text = netlist(xschem)
        tokens = instance_tokens(text)
        pins = subckt_pins(SUBCIRCUIT.read_text())
        say(f"instance line:  {' '.join(tokens)}")
        say(f"subcircuit:     .subckt {CELL} {' '.join(pins)}")
        error = pin_order_error(tokens, pins)
        if error:
            raise CheckError(error)
        say("pin order matches the subcircuit")

        figures = parse_figures(simulate(ngspice))
        lines, met = judge(figures)
        for line in lines:
            say(line)
        if not met:
            raise CheckError("the example does not give what the IP gives")
    except CheckError as error:
        say(f"FAIL: {error}")
        return 1
    say("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
