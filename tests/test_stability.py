"""Tests of the wide-sweep stability figure."""

import pytest

from weilna import MeasureError, sparams, stability


def figures_of(path):
    print(f"test_stability: measuring {path.name}")
    return stability.least_mu(sparams.load(path))


def test_matched_attenuator(ngspice):
    folder = ngspice("attenuator_sp.cir")
    network = sparams.load(folder / "attenuator.s2p")
    figures = stability.least_mu(network)
    s21 = abs(network.s[:, 1, 0])
    assert s21 == pytest.approx(0.5, abs=1e-9)

    # check mu against 1/|S12 S21|, which is 1/|S21|^2 for a reciprocal pad (its power loss ratio)
    assert figures.mu_min == pytest.approx(1 / s21.max() ** 2, abs=1e-6)
    assert figures.mu_min == pytest.approx(4.0, abs=1e-6)


def test_negative_resistance(ngspice):
    folder = ngspice("negative_shunt_sp.cir")
    figures = figures_of(folder / "negative_shunt.s2p")
    assert figures.mu_min == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("name, hz", [("stability_rising.s2p", 2.0417e10), ("stability_falling.s2p", 1e7)])
def test_least_at_either_end(cases, name, hz):
    figures = figures_of(cases / name)
    assert figures.mu_min == pytest.approx(1 / 0.8, abs=1e-9)
    assert figures.mu_min_hz == pytest.approx(hz, rel=1e-4)


def test_least_inside(cases):
    figures = figures_of(cases / "stability_dip.s2p")
    assert figures.mu_min == pytest.approx(1 / 0.9, abs=1e-9)
    assert figures.mu_min_hz == pytest.approx(1e9, rel=1e-9)


@pytest.mark.parametrize(
    "name, hz", [("stability_above_1g_early.s2p", 10 ** 9.3), ("stability_above_1g_late.s2p", 10 ** 10.1)])
def test_least_above_1g(cases, name, hz):
    # the whole record's least stays at 10 MHz, and 1.05 at 977 MHz lies under the band
    figures = figures_of(cases / name)
    assert figures.mu_min == pytest.approx(1 / (1 - 1e-6), abs=1e-9)
    assert figures.mu_min_hz == pytest.approx(1e7, rel=1e-9)
    assert figures.mu_min_above_1g == pytest.approx(1.25, abs=1e-9)
    assert figures.mu_min_above_1g_hz == pytest.approx(hz, rel=1e-9)


def test_least_above_1g_takes_1g_itself(cases):
    figures = figures_of(cases / "stability_dip.s2p")
    assert figures.mu_min_above_1g == pytest.approx(1 / 0.9, abs=1e-9)
    assert figures.mu_min_above_1g_hz == pytest.approx(1e9, rel=1e-9)


def test_band_above_outside_sweep(cases):
    with pytest.raises(MeasureError, match="band above 3e\\+10 Hz"):
        stability.least_mu(sparams.load(cases / "stability_dip.s2p"), f_above=30e9)


@pytest.mark.parametrize("name", ["stability_to_10g.s2p", "stability_from_100m.s2p"])
def test_sweep_not_covered(cases, name):
    with pytest.raises(MeasureError, match="not the sweep"):
        figures_of(cases / name)


def test_bad_files(tmp_path, cases):
    text = (cases / "stability_dip.s2p").read_text()
    damaged = {
        "garbled.s2p": text.replace("5.000000000000e-01", "5.0000x0000000e-01", 1),
        "cut.s2p": text.rstrip() + "\n2.1e10 0.1 0.2 0.3\n",
        "empty.s2p": "",
    }
    for name, content in damaged.items():
        (tmp_path / name).write_text(content)
        with pytest.raises(MeasureError, match=name):
            figures_of(tmp_path / name)
    with pytest.raises(MeasureError, match="no such file"):
        figures_of(tmp_path / "nothing.s2p")


def test_cli(module, cases):
    result = module("stability", cases / "stability_dip.s2p")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["mu_min", "mu_min_hz", "mu_min_above_1g", "mu_min_above_1g_hz"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(1 / 0.9, abs=1e-8)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(1e9, rel=1e-5)


def test_cli_above_1g(module, cases):
    result = module("stability", cases / "stability_above_1g_late.s2p")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["mu_min"] == pytest.approx(1 + 1e-6, abs=1e-8)
    assert figures["mu_min_above_1g"] == pytest.approx(1.25, abs=1e-8)
    assert figures["mu_min_above_1g_hz"] == pytest.approx(10 ** 10.1, rel=1e-5)


@pytest.mark.parametrize("name", ["stability_to_10g.s2p", "nothing.s2p", "garbled.s2p"])
def test_cli_failure(module, cases, tmp_path, name):
    text = (cases / "stability_above_1g_early.s2p").read_text()
    (tmp_path / "garbled.s2p").write_text(text.replace("8.000000000000e-01", "8.0000x0000000e-01", 1))
    result = module("stability", tmp_path / name if name == "garbled.s2p" else cases / name)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error" in result.stderr
