"""Tests of the Touchstone files with noise parameters."""

import re

import numpy as np
import pytest
import skrf

from weilna import MeasureError, touchstone

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0

# the bench's sources: 50, 25 and 100 ohm, 50 ohm with 1.3 pF and with 0.2 pF
SOURCES = {"r50": (50, None), "r25": (25, None), "r100": (100, None), "r50_c1p3": (50, 1.3e-12),
           "r50_c0p2": (50, 0.2e-12)}
GRID = np.array([1e8, 1e9, 2.44e9, 5e9])


def nf_by_hand(fmin, rn, gamma_opt, source):
    gamma_source = (source - Z0) / (source + Z0)
    return fmin + 4 * rn / Z0 * abs(gamma_source - gamma_opt)**2 / (
        (1 - abs(gamma_source)**2) * abs(1 + gamma_opt)**2)


def source_impedance(frequency, resistance, capacitance):
    omega = 2 * np.pi * np.asarray(frequency)
    return resistance + (1 / (1j * omega * capacitance) if capacitance else 0j * omega)


def input_noise(fmin, rn, gamma_opt, source):
    """Input noise of a two-port from its noise parameters, by the admittance form of the noise factor."""
    y_opt = (1 - gamma_opt) / (Z0 * (1 + gamma_opt))
    y_source = 1 / source
    factor = fmin + rn / y_source.real * abs(y_source - y_opt)**2
    return np.sqrt((factor - 1) * 4 * BOLTZMANN * T0 * source.real)


def write_columns(path, names, columns):
    header = []
    for name, column in zip(names, columns):
        header += [name, name] if np.iscomplexobj(column) else [name]
    rows = []
    for point in range(len(columns[0])):
        fields = []
        for column in columns:
            value = column[point]
            fields += [value.real, value.imag] if np.iscomplexobj(column) else [value]
        rows.append(" ".join(f"{field: .12e}" for field in fields))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def write_run(folder, parameters, frequency=GRID, sources=SOURCES):
    """A run folder as benches/touchstone.sp leaves it, with a two-port of the given noise parameters."""
    folder.mkdir(exist_ok=True)
    points = len(frequency)
    s11 = np.full(points, 0.2 - 0.1j)
    s21 = 3.0 * np.exp(-1j * frequency / 1e9)
    write_columns(folder / "sparameters.txt", ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"],
                  [frequency, s11, s21, np.full(points, 0.01 + 0.02j), np.full(points, 0.4 - 0.3j)])
    for name, values in sources.items():
        source = source_impedance(frequency, *values)
        write_columns(folder / f"noise_{name}.txt", ["frequency", "inoise_spectrum", "source_z"],
                      [frequency, input_noise(*parameters, source), source])
    (folder / "cells.spice").write_text("* The cells of bench touchstone\n* weilna_core\n.subckt weilna_core a b\n.ends\n")
    return folder


KNOWN = (10**(1.2 / 10), 22.0, 0.35 * np.exp(-1j * np.radians(60)))


def test_hand_written_file_through_skrf(cases):
    network = skrf.Network(str(cases / "noise_parameters.s2p"))
    assert network.noisy
    assert network.nfmin_db == pytest.approx([0.8, 1.2, 2.0], abs=1e-9)
    assert network.rn == pytest.approx([30.0, 20.0, 15.0], rel=1e-9)
    gamma_opt = np.array([0.5 * np.exp(1j * np.radians(30)), 0.35 * np.exp(-1j * np.radians(60)),
                          0.2 * np.exp(1j * np.radians(135))])
    assert np.allclose(network.g_opt, gamma_opt, rtol=0, atol=1e-9)

    # check skrf's noise factor against the formula, at 50 ohm and at another source
    fmin = 10**(np.array([0.8, 1.2, 2.0]) / 10)
    rn = np.array([30.0, 20.0, 15.0])
    for source in (50.0, 20 + 30j):
        expected = [nf_by_hand(*values, source) for values in zip(fmin, rn, gamma_opt)]
        assert network.nf(source) == pytest.approx(expected, rel=1e-9)
        assert touchstone.noise_factor((fmin, rn, gamma_opt), source) == pytest.approx(expected, rel=1e-12)


def test_written_file_through_skrf(tmp_path):
    frequency = np.array([1e9, 2.44e9, 4e9])
    matrix = np.array([[[0.2 - 0.1j, 0.01 + 0.02j], [3.0 + 1.0j, 0.4 - 0.3j]],
                       [[-0.1 + 0.3j, 0.005 - 0.01j], [-2.0 + 2.5j, 0.1 + 0.05j]],
                       [[0.6 + 0.2j, 0.02 + 0.0j], [1.0 - 0.5j, 0.7 - 0.1j]]])
    parameters = touchstone.NoiseParameters(
        10**(np.array([0.9, 1.3, 2.1]) / 10), np.array([35.0, 18.0, 40.0]),
        np.array([0.45 * np.exp(1j * np.radians(40)), 0.3 * np.exp(-1j * np.radians(70)), 0.25 * np.exp(1j * np.pi)]))
    path = tmp_path / "known.s2p"
    touchstone.write(path, frequency, matrix, parameters, ["known values"])

    network = skrf.Network(str(path))
    assert network.f == pytest.approx(frequency, rel=1e-12)
    assert np.allclose(network.s, matrix, rtol=0, atol=1e-12)
    assert network.nfmin == pytest.approx(parameters.fmin, rel=1e-10)
    assert network.rn == pytest.approx(parameters.rn, rel=1e-10)
    assert np.allclose(network.g_opt, parameters.gamma_opt, rtol=0, atol=1e-10)
    for source in (50.0, 30 - 40j):
        expected = [nf_by_hand(*values, source) for values in zip(*parameters)]
        assert network.nf(source) == pytest.approx(expected, rel=1e-9)


def test_fit_gives_back_known_noise_parameters():
    sources = np.array([source_impedance(GRID, *values) for values in SOURCES.values()])
    noise = np.array([input_noise(*KNOWN, source) for source in sources])
    correlation, worst = touchstone.fit_correlation(sources, noise, GRID)
    assert worst < 1e-10
    fmin, rn, gamma_opt = touchstone.noise_parameters(correlation)
    assert fmin == pytest.approx(np.full(GRID.size, KNOWN[0]), rel=1e-9)
    assert rn == pytest.approx(np.full(GRID.size, KNOWN[1]), rel=1e-9)
    assert np.allclose(gamma_opt, KNOWN[2], rtol=0, atol=1e-9)


def test_fit_of_a_known_correlation_finds_the_least_noise_factor():
    # a noise voltage of 1 nV/sqrt(Hz), a current of 15 pA/sqrt(Hz), correlation 0.5 at 120 degrees
    voltage, current = 1e-9**2, 15e-12**2
    cross = 0.5 * np.sqrt(voltage * current) * np.exp(1j * np.radians(120))
    sources = np.array([source_impedance(np.array([2.44e9]), *values) for values in SOURCES.values()])
    noise = np.sqrt(voltage + current * abs(sources)**2 + 2 * (cross * np.conj(sources)).real)
    correlation, _ = touchstone.fit_correlation(sources, noise)
    assert correlation.voltage == pytest.approx([voltage], rel=1e-9)
    assert correlation.current == pytest.approx([current], rel=1e-9)
    assert correlation.cross == pytest.approx([cross], rel=1e-9)

    # search the source plane for the least noise factor
    resistance, reactance = np.meshgrid(np.linspace(1, 200, 800), np.linspace(-200, 200, 1601))
    grid = resistance + 1j * reactance
    factor = 1 + (voltage + current * abs(grid)**2 + 2 * (cross * np.conj(grid)).real) / (
        4 * BOLTZMANN * T0 * resistance)
    best = np.unravel_index(np.argmin(factor), factor.shape)
    parameters = touchstone.noise_parameters(correlation)
    optimum = Z0 * (1 + parameters.gamma_opt[0]) / (1 - parameters.gamma_opt[0])
    assert parameters.fmin[0] == pytest.approx(factor[best], rel=1e-5)
    assert optimum.real == pytest.approx(resistance[best], abs=0.5)
    assert optimum.imag == pytest.approx(reactance[best], abs=0.5)
    assert optimum.imag < -10
    assert parameters.rn[0] == pytest.approx(voltage / (4 * BOLTZMANN * T0), rel=1e-9)


def test_ngspice_known_network(ngspice, cases):
    folder = ngspice("noisy_network.cir")
    assert touchstone.main([str(folder), "--corner", "tt", "--netlist", str(cases / "noisy_network.cir")]) == 0

    # compare with the network's noise parameters, worked out by hand in the deck's head
    network = skrf.Network(str(folder / "weilna.s2p"))
    omega = 2 * np.pi * network.f
    optimum = np.sqrt(10 * 1010) - 1j * omega * 2e-9
    assert network.nfmin == pytest.approx(np.full(network.f.size, 1 + 2 * (np.sqrt(10 * 1010) + 10) / 1000), rel=1e-6)
    assert network.rn == pytest.approx(10 + (100 + (omega * 2e-9)**2) / 1000, rel=1e-5)
    assert np.allclose(network.g_opt, (optimum - Z0) / (optimum + Z0), rtol=0, atol=1e-6)
    assert np.all(network.g_opt.imag < 0)


def test_run_folder_to_file(tmp_path, capsys):
    folder = write_run(tmp_path / "run", KNOWN)
    assert touchstone.main([str(folder), "--corner", "ss_cold", "--lp", "1.0"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["fmin_2g44_db"]) == pytest.approx(1.2, abs=1e-5)
    assert float(figures["nf50_2g44_db"]) == pytest.approx(10 * np.log10(nf_by_hand(*KNOWN, Z0)), abs=1e-5)
    assert float(figures["rn_2g44_ohm"]) == pytest.approx(22.0, rel=1e-5)

    # check the comments and the blocks through skrf
    text = (folder / "weilna.s2p").read_text()
    assert "corner ss_cold, half-power mode, lp high" in text
    assert "netlist: schematic weilna_core" in text
    network = skrf.Network(str(folder / "weilna.s2p"))
    assert network.f == pytest.approx(GRID, rel=1e-12)
    assert network.s[:, 1, 0] == pytest.approx(3.0 * np.exp(-1j * GRID / 1e9), rel=1e-11)
    assert network.s[:, 0, 1] == pytest.approx(np.full(GRID.size, 0.01 + 0.02j), rel=1e-11)
    assert network.nfmin_db == pytest.approx(np.full(GRID.size, 1.2), abs=1e-8)


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def remove(path):
    path.unlink()


@pytest.mark.parametrize("damage, message", [
    (lambda folder: remove(folder / "sparameters.txt"), "no such file"),
    (lambda folder: [remove(path) for path in folder.glob("noise_*.txt")], "no noise runs"),
    (lambda folder: [remove(folder / f"noise_{name}.txt") for name in ("r25", "r100")], "at least 4"),
    (lambda folder: replace_line(folder / "noise_r25.txt", 2, " 1.0e9  2.0e-9  25.0 0.0x"), "is not a number"),
    (lambda folder: replace_line(folder / "noise_r25.txt", 2, " 1.0e9  2.0e-9  25.0"), "values where the header"),
    (lambda folder: replace_line(folder / "noise_r25.txt", 2, " 1.0e9 -2.0e-9  25.0 0.0"), "must be positive"),
    (lambda folder: replace_line(folder / "noise_r25.txt", 2, " 1.0e9  nan  25.0 0.0"), "not finite"),
    (lambda folder: replace_line(folder / "sparameters.txt", 3, " 2.5e9" + " 0.1" * 8), "do not agree"),
    (lambda folder: replace_line(folder / "noise_r50.txt", 4, " 6.0e9  2.0e-9  50.0 0.0"), "do not agree"),
    (lambda folder: replace_line(folder / "noise_r50.txt", 0, " frequency inoise_spectrum z z"), "no vector 'source_z'"),
])
def test_damaged_run_fails(tmp_path, capsys, damage, message):
    folder = write_run(tmp_path / "run", KNOWN)
    damage(folder)
    assert touchstone.main([str(folder), "--corner", "tt"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
    assert not (folder / "weilna.s2p").exists()


def test_missing_folder_fails(tmp_path, capsys):
    assert touchstone.main([str(tmp_path / "missing"), "--corner", "tt"]) == 1
    assert "no such folder" in capsys.readouterr().err


def test_source_with_a_swapped_reactance_fails(tmp_path):
    # a capacitor's reactance with the wrong sign no longer fits a two-port
    folder = write_run(tmp_path / "run", KNOWN)
    path = folder / "noise_r50_c1p3.txt"
    lines = path.read_text().splitlines()
    fields = [line.split() for line in lines[1:]]
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row[:3] + [row[3].lstrip("-")]) for row in fields) + "\n")
    with pytest.raises(MeasureError, match="does not fit a noisy two-port"):
        touchstone.convert(folder, "tt", 0)


def test_unphysical_fits_fail():
    kt = BOLTZMANN * T0
    with pytest.raises(MeasureError, match="Rn < 0"):
        touchstone.noise_parameters(touchstone.Correlation(np.array([-1e-20]), np.array([1e-24]), np.array([0j])))
    with pytest.raises(MeasureError, match=re.escape("Fmin < 0 dB")):
        touchstone.noise_parameters(touchstone.Correlation(
            np.array([4 * kt * 20]), np.array([4 * kt / 2000]), np.array([-4 * kt * 0.5 + 0j])))
    with pytest.raises(MeasureError, match="do not separate"):
        sources = np.array([[25.0], [50.0], [100.0], [200.0]])
        touchstone.fit_correlation(sources, np.array([[1e-9], [1.1e-9], [1.3e-9], [1.6e-9]]))
