"""Coils of the macro benches."""

import re
from pathlib import Path

import pytest

from test_netlists import elements, model

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "weilna.spice"
BENCHES = sorted((ROOT / "benches").glob("ip_*.sp"))
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$")


def value(token):
    match = NUMBER.match(token)
    assert match, f"{token} is not a number"
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def is_coil_network(name):
    return name.startswith("l") or name in {"rlg", "rls", "rld"} or name.endswith("_estimate")


def coil_network(scope, ground=None):
    """Coils, their series resistors and the estimated resistors of a scope, by name, nets and value."""
    network = {}
    for name, tokens in scope.items():
        if is_coil_network(name):
            nets = tuple("0" if net == ground else net for net in tokens[1:3])
            network[name] = (nets, value(tokens[3]))
    return network


def macro_nets(scope, macro):
    instance = next(tokens for tokens in scope.values() if tokens[0].startswith("x") and model(tokens) == macro)
    return instance[1:5]


def differences(bench):
    """How a bench's coils and estimated resistors, and the macro's RF pins, stray from weilna_probed's."""
    print(f"test_ip_benches: comparing {bench.name} with weilna_probed")
    probed = elements(TOP)["weilna_probed"]
    placed = elements(bench)[None]
    expected = coil_network(probed, ground="vss")
    found = coil_network(placed)
    problems = [f"{name}: missing" for name in sorted(set(expected) - set(found))]
    problems += [f"{name}: not in weilna_probed" for name in sorted(set(found) - set(expected))]
    for name in sorted(set(expected) & set(found)):
        (nets, expected_value), (bench_nets, bench_value) = expected[name], found[name]
        if nets != bench_nets:
            problems.append(f"{name}: on {' '.join(bench_nets)}, not {' '.join(nets)}")
        if bench_value != pytest.approx(expected_value, rel=1e-9):
            problems.append(f"{name}: {bench_value:g}, not {expected_value:g}")

    # check the macro's RF pins against the nets weilna_probed gives them
    if macro_nets(placed, "weilna_ip") != macro_nets(probed, "weilna_core"):
        problems.append("xdut: the macro's lg, src, tank and rf_out are not on the coils' nets")
    return problems


def test_macro_benches_found():
    assert {"ip_sp.sp", "ip_noise.sp", "ip_stability.sp"} <= {path.name for path in BENCHES}


@pytest.mark.parametrize("bench", BENCHES, ids=lambda path: path.name)
def test_bench_coils_match_the_top(bench):
    problems = differences(bench)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize(
    "old, new, problem",
    [
        ("ls src_r ls_q 0.78n\n", "", "ls: missing"),
        ("rtank_estimate tank_r mix_out 0.64", "rtank_estimate tank_r mix_out 0.5", "rtank_estimate: 0.5, not 0.64"),
        ("rls ls_q 0 1.196", "rls ls_q vss 1.196", "rls: on ls_q vss, not ls_q 0"),
        ("ld vdd ld_q 7.97n", "ld vdd ld_q 7.97n\nlextra vdd mix_out 1n", "lextra: not in weilna_probed"),
    ],
)
def test_bench_that_strays_fails(tmp_path, old, new, problem):
    text = (ROOT / "benches" / "ip_sp.sp").read_text()
    assert old in text
    bench = tmp_path / "ip_sp.sp"
    bench.write_text(text.replace(old, new, 1))
    assert problem in differences(bench)
