"""Weilna model bench: fit the Verilog-A model to the transistors at one corner, then judge it."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from weilna import intercept, model_fit, ngspice, noise, sparams
from weilna.errors import MeasureError
from weilna.tone import tone_amplitude, transducer_gain_db
from weilna.wrdata import read

# signoff starts a command bench in the project's root
ROOT = Path.cwd()
BENCHES = ROOT / "benches"
MODEL_BENCHES = BENCHES / "model"
OSDI = ROOT / "build" / "weilna.osdi"
TOP = ROOT / "cells" / "weilna.spice"

CENTRE = 2.44e9
LOW_TONE, HIGH_TONE = 2.440e9, 2.441e9
TWO_TONE_START, TWO_TONE_WINDOW = 50e-9, 1e-6
TONE_START, TONE_PERIODS = 4e-9, 14
NOISE_SOURCES = (50.0, 100.0)

# tap as drawn in cells/lna_core.spice; the fitted tank takes up what extraction adds
TAP_C1 = 325e-15
TAP_C2 = 450e-15

# mixer gate that every bench puts on mix_out, kept out of the model's own tank
MIXER_LOAD = 100e-15


def log(message):
    print(f"weilna.model_bench: {message}", file=sys.stderr, flush=True)


def environment():
    """The run folder, header and netlist that signoff hands to a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run the bench through signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    return folder, header, netlist


def low_power():
    """True when the row sets lp high; signoff leaves SIGNOFF_LP unset for a row without lp."""
    text = os.environ.get("SIGNOFF_LP", "0")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_LP reads {text!r}, not 0 or 1") from None
    if value not in (0, 1):
        raise MeasureError(f"SIGNOFF_LP reads {text!r}, not 0 or 1")
    return value == 1


def mode_name(lp):
    return "lp high (half power)" if lp else "lp low (full power)"


def card_text(parameters, corner, lp):
    """The run's card, named weilna as the model decks expect, with its corner and mode above it."""
    return f"* Weilna model card for corner {corner}, {mode_name(lp)}\n{parameters.card('weilna')}\n"


def top_netlist(netlist, folder):
    """cells/weilna.spice without its leaf includes, which the signoff netlist replaces."""
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)}
    kept = []
    for line in TOP.read_text().splitlines():
        include = re.match(r"^\.include\s+(\S+)\.spice\s*$", line, re.I)
        if include:
            if include.group(1).lower() not in defined:
                raise MeasureError(f"{netlist}: holds no subcircuit {include.group(1)}, which {TOP.name} includes")
            continue
        kept.append(line)
    path = folder / "top.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def transistor_deck(template, include, header, netlist, top, lp=False):
    """A bench deck with the corner's models, the signoff netlist and the top in place of its include."""
    deck = template.read_text()

    # set the deck's own lp, which comes after the header's and so overrides it
    if lp:
        if len(re.findall(r"^\.param\s+lp\s*=\s*0\s*$", deck, re.M | re.I)) != 1:
            raise MeasureError(f"{template}: holds no single line '.param lp=0' to set lp high")
        deck = ngspice.set_parameter(deck, "lp", "1")
    return ngspice.replace_include(deck, include, [f".include {header}", f".include {netlist}", f".include {top}"])


def model_deck(template, card, folder):
    """Card and compiled model beside a copy of a model deck."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "weilna_model.spice").write_text(card)
    link = folder / "weilna.osdi"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(OSDI)
    return template.read_text()


def tone_levels(deck):
    """Input levels in dBm of the single-tone deck's foreach loop."""
    match = re.search(r"^\s*foreach\s+level\s+(.+)$", deck, re.M)
    if not match:
        raise MeasureError("the single-tone deck has no 'foreach level' loop")
    return [int(level) for level in match.group(1).split()]


def with_levels(deck, levels):
    """The single-tone deck with its foreach loop over ``levels`` in dBm."""
    tone_levels(deck)
    return re.sub(r"^(\s*foreach\s+level\s+).+$", lambda match: match.group(1) + " ".join(map(str, levels)),
                  deck, count=1, flags=re.M)


def tone_gain(path):
    data = read(path, ["time", "v(source)", "v(rf_out)"])
    time = data["time"]
    source = tone_amplitude(time, data["v(source)"], CENTRE, TONE_START, TONE_PERIODS)
    output = tone_amplitude(time, data["v(rf_out)"], CENTRE, TONE_START, TONE_PERIODS)
    return transducer_gain_db(output, source)


def band(network):
    inside = (network.f >= sparams.BAND_LOW) & (network.f <= sparams.BAND_HIGH)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than 3 frequency points in the band")
    return inside


def transistors(folder, header, netlist, top, lp=False):
    """S-parameters, input noise at two source resistances and single-tone gains of the transistors."""
    include = "../cells/weilna.spice"

    log(f"transistors: S-parameters, {mode_name(lp)}")
    ngspice.run(transistor_deck(BENCHES / "sp.sp", include, header, netlist, top, lp), folder / "transistors_sp")
    network = sparams.load(folder / "transistors_sp" / "sp.s2p")

    input_noise = []
    for resistance in NOISE_SOURCES:
        log(f"transistors: noise with a {resistance:g} ohm source")
        deck = transistor_deck(BENCHES / "noise.sp", include, header, netlist, top, lp)
        run_folder = folder / f"transistors_noise_{resistance:g}"
        ngspice.run(ngspice.set_parameter(deck, "rsource", f"{resistance:g}"), run_folder)
        input_noise.append(noise.input_noise_at(run_folder / "noise.txt", CENTRE))

    deck = transistor_deck(MODEL_BENCHES / "tone.sp", "../../cells/weilna.spice", header, netlist, top, lp)
    levels = tone_levels(deck)
    log(f"transistors: single tone at {len(levels)} levels, {levels[0]} to {levels[-1]} dBm")
    ngspice.run(deck, folder / "transistors_tone")
    gains = [tone_gain(folder / "transistors_tone" / f"tone{level}.txt") for level in levels]
    return network, input_noise, levels, gains


def fit(network, input_noise, levels, gains):
    inside = band(network)
    frequency = network.f[inside]
    r_in, l_in, c_in = model_fit.input_network(frequency, network.s[inside, 0, 0])
    r_tank, l_tank, c_loaded = model_fit.tank_network(frequency, network.s[inside, 1, 1], TAP_C1, TAP_C2)
    en, in_ = model_fit.noise_sources(NOISE_SOURCES, input_noise)
    parameters = model_fit.ModelParameters(
        r_in, l_in, c_in, 1.0, 0.0, r_tank, l_tank, c_loaded - MIXER_LOAD, TAP_C1, TAP_C2, en, in_)
    if parameters.c_tank < 0:
        raise MeasureError(f"the tank holds {c_loaded:.4g} F, less than the mixer load")
    gm = model_fit.transconductance(frequency, network.s[inside, 1, 0], parameters, MIXER_LOAD)

    curvature = model_fit.gain_curvature(levels, gains)
    gate_gain = abs(model_fit.gate_transfer(CENTRE, r_in, l_in, c_in))
    a3 = model_fit.cubic_coefficient(curvature, gate_gain)
    return parameters._replace(gm=gm, a3=a3), curvature


def model(folder, card):
    """S-parameters, noise and two-tone record of the compiled model with ``card``."""
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: no compiled model; run make model")

    log("model: S-parameters")
    run_folder = folder / "model_sp"
    ngspice.run(model_deck(MODEL_BENCHES / "model_sp.sp", card, run_folder), run_folder)
    network = sparams.load(run_folder / "sp.s2p")

    log("model: noise")
    run_folder = folder / "model_noise"
    ngspice.run(model_deck(MODEL_BENCHES / "model_noise.sp", card, run_folder), run_folder)
    nf_db = noise.noise_figure_at(run_folder / "noise.txt", CENTRE)

    log("model: two tones")
    run_folder = folder / "model_two_tone"
    ngspice.run(model_deck(MODEL_BENCHES / "model_two_tone.sp", card, run_folder), run_folder)
    data = read(run_folder / "two_tone.txt", ["time", "v(source)", "v(rf_out)"])
    two_tone = intercept.two_tone_intercept(
        data["time"], data["v(source)"], data["v(rf_out)"], LOW_TONE, HIGH_TONE, TWO_TONE_START, TWO_TONE_WINDOW)
    return network, nf_db, two_tone


def s21_error_db(transistor, behavioural):
    """Greatest difference of |S21| in dB over the band, on the transistors' grid."""
    if transistor.f.shape != behavioural.f.shape or not np.allclose(transistor.f, behavioural.f, rtol=1e-9):
        raise MeasureError("the model and the transistors were swept over different grids")
    inside = band(transistor)
    difference = 20 * np.log10(np.abs(behavioural.s[inside, 1, 0])) - 20 * np.log10(np.abs(transistor.s[inside, 1, 0]))
    return float(np.max(np.abs(difference)))


def main():
    try:
        folder, header, netlist = environment()
        lp = low_power()
        top = top_netlist(netlist, folder)
        network, input_noise, levels, gains = transistors(folder, header, netlist, top, lp)
        parameters, curvature = fit(network, input_noise, levels, gains)
        card = card_text(parameters, os.environ["SIGNOFF_CORNER"], lp)
        (folder / "weilna_model.spice").write_text(card)
        behavioural, model_nf_db, two_tone = model(folder, card)
        error_db = s21_error_db(network, behavioural)
    except MeasureError as error:
        print(f"weilna.model_bench: error: {error}", file=sys.stderr)
        return 1

    # fitted parameters
    p = parameters
    print(f"r_in_ohm = {p.r_in:.6g}")
    print(f"l_in_nh = {p.l_in * 1e9:.6g}")
    print(f"c_in_ff = {p.c_in * 1e15:.6g}")
    print(f"gm_ms = {p.gm * 1e3:.6g}")
    print(f"a3_per_v2 = {p.a3:.6g}")
    print(f"r_tank_ohm = {p.r_tank:.6g}")
    print(f"l_tank_nh = {p.l_tank * 1e9:.6g}")
    print(f"c_tank_ff = {p.c_tank * 1e15:.6g}")
    print(f"en_nv = {p.en * 1e9:.6g}")
    print(f"in_pa = {p.in_ * 1e12:.6g}")

    # transistors against the model
    nf_db = noise.noise_figure_db(input_noise[0], NOISE_SOURCES[0])
    print(f"nf_db = {nf_db:.6g}")
    print(f"model_nf_db = {model_nf_db:.6g}")
    print(f"gain_change_db = {gains[-1] - gains[0]:.6g}")
    print(f"cubic_iip3_dbm = {model_fit.curvature_intercept_dbm(curvature):.6g}")
    print(f"s21_error_db = {error_db:.6g}")
    print(f"iip3_dbm = {two_tone.iip3_dbm:.6g}")
    log(f"a3 {p.a3:+.4g} 1/V^2 ({'expansion' if p.a3 > 0 else 'compression'}), "
        f"third-order products {20 * math.log10(two_tone.fundamental / two_tone.third_order):.2f} dB "
        f"below the tones at {two_tone.input_dbm:.1f} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
