"""Checks of the cell and bench netlists."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet")

TOP_CELLS = {"weilna", "weilna_probed"}
PROBED_TIES = {"ota_out": "body", "ota_inn": "v_rep", "clamp_body": "body", "core_body": "body"}


def statements(text):
    """Element and dot lines of a netlist, continuations joined, comments and control blocks left out."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line).split() for line in lines]


def elements(path):
    """Instances of a netlist by scope (subcircuit name, or None at the top) and instance name."""
    scopes = {None: {}}
    scope = None
    for tokens in statements(path.read_text()):
        if tokens[0] == ".subckt":
            scope = tokens[1]
            scopes[scope] = {}
        elif tokens[0] == ".ends":
            scope = None
        elif not tokens[0].startswith("."):
            scopes[scope][tokens[0]] = tokens
    return scopes


def subcircuits():
    """Port lists of every subcircuit defined in cells/."""
    ports = {}
    for path in sorted(CELLS.glob("*.spice")):
        for tokens in statements(path.read_text()):
            if tokens[0] == ".subckt":
                ports[tokens[1]] = [token for token in tokens[2:] if "=" not in token]
    return ports


def model(tokens):
    """Model or subcircuit of an instance line, the last token that is not a parameter."""
    return [token for token in tokens if "=" not in token][-1]


def parameters(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def copied_circuit(bench):
    """What a bench places of the circuit itself, beside its one instance of the top."""
    placed = elements(bench)[None]
    blocks = set(subcircuits()) - TOP_CELLS
    tops = [name for name, tokens in placed.items() if model(tokens) in TOP_CELLS]
    problems = [] if len(tops) == 1 else [f"{len(tops)} instances of the top, not one"]
    problems += [f"{name}: block {model(tokens)} placed in the bench"
                 for name, tokens in placed.items() if name.startswith("x") and model(tokens) in blocks]
    problems += [f"{name}: coil in the bench" for name in placed if name.startswith("l")]
    return problems


def fingers(*cells):
    return subprocess.run(
        [sys.executable, str(CELLS / "fingers.py"), "--check", *map(str, cells)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_finger_rows_up_to_date():
    result = fingers(*sorted(CELLS.glob("*.spice")))
    assert result.returncode == 0, result.stdout + result.stderr


def test_deleted_finger_row_fails(tmp_path):
    cell = tmp_path / "lna_replica.spice"
    lines = (CELLS / "lna_replica.spice").read_text().splitlines(keepends=True)
    row = next(index for index, line in enumerate(lines) if line.startswith("xm1_5 "))
    cell.write_text("".join(lines[:row] + lines[row + 1:]))
    result = fingers(cell)
    assert result.returncode == 1
    assert "out of date" in result.stdout


WHOLE_CIRCUIT = sorted(path.name for path in BENCHES.glob("*.sp") if "cells/weilna.spice" in path.read_text())


def test_whole_circuit_benches_found():
    assert {"sp.sp", "noise.sp", "startup.sp", "loop.sp", "clamp_loop.sp", "rf.sp"} <= set(WHOLE_CIRCUIT)


@pytest.mark.parametrize("bench", WHOLE_CIRCUIT)
def test_bench_places_the_top_once(bench):
    problems = copied_circuit(BENCHES / bench)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize(
    "old, new",
    [
        ("vprobe probe_side body", "xcore lg vg src mix_out rf_out body vcas vdd 0 lna_core\nvprobe probe_side body"),
        ("vprobe probe_side body", "lg rf_in lg_q 9.9n\nvprobe probe_side body"),
        ("vprobe probe_side body", "xbias iref pd vgb vg vcas pbias v_set i_rep v_rep body vdd 0 lna_bias\nvprobe probe_side body"),
        ("xdut rf_in", "xsecond rf_in rf_out mix_out iref pd vdd 0 weilna\nxdut rf_in"),
    ],
)
def test_bench_that_copies_the_circuit_fails(tmp_path, old, new):
    text = (BENCHES / "loop.sp").read_text()
    assert old in text
    bench = tmp_path / "loop.sp"
    bench.write_text(text.replace(old, new, 1))
    assert copied_circuit(bench)


def test_top_ties_every_probe_port():
    ports = subcircuits()["weilna_probed"]
    instance = next(tokens for tokens in elements(CELLS / "weilna.spice")["weilna"].values()
                    if model(tokens) == "weilna_probed")
    nets = dict(zip(ports, instance[1:]))
    assert {port: nets[port] for port in PROBED_TIES} == PROBED_TIES
    assert all(nets[port] == port for port in ports if port not in PROBED_TIES)


def test_transistors_give_junctions():
    missing = []
    count = 0
    for path in sorted(CELLS.glob("lna_*.spice")):
        for scope in elements(path).values():
            for name, tokens in scope.items():
                if name.startswith("x") and TRANSISTOR.match(model(tokens)):
                    count += 1
                    absent = {"as", "ad", "ps", "pd"} - set(parameters(tokens))
                    if absent:
                        missing.append(f"{path.name} {name}: no {', '.join(sorted(absent))}")
    assert count > 100
    assert not missing, "\n".join(missing)


def test_no_multiplier_on_project_cells():
    project = set(subcircuits())
    multiplied = []
    count = 0
    for path in sorted(CELLS.glob("*.spice")) + sorted(BENCHES.glob("*.sp")):
        for scope in elements(path).values():
            for name, tokens in scope.items():
                if name.startswith("x") and model(tokens) in project:
                    count += 1
                    if "m" in parameters(tokens):
                        multiplied.append(f"{path.name} {name}: m={parameters(tokens)['m']}")
    assert count >= 10
    assert not multiplied, "\n".join(multiplied)


def test_parser_sees_junctions_and_multipliers():
    tokens = statements("xm1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15\n+ as=1.16 ad = 1.16 ps=8.58\n")[0]
    assert model(tokens) == "sky130_fd_pr__nfet_01v8"
    assert set(parameters(tokens)) == {"w", "l", "as", "ad", "ps"}
    tokens = statements("* xcore\nXCORE a b LNA_CORE M=2\n")[0]
    assert model(tokens) == "lna_core" and parameters(tokens) == {"m": "2"}
