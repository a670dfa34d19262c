# Weilna

Weilna is a 2.4 GHz low-noise amplifier IP on SKY130, drawing about 1 mW, for the receiver of an
industrial wireless sensor node. It is an inductively degenerated cascode whose input nfet_01v8
sits in its own p-well inside a deep n-well. A replica loop forward biases that p-well (net `body`)
so that the core current holds still over process, supply and temperature, and an active clamp
keeps the body-source bias below junction turn-on. It runs from 1.14 to 1.26 V over -40 to 85 C
with a 10 uA reference current. A CMOS input `pd` puts it to sleep, where it draws under 1 uA,
and it wakes in under 4 us. A second CMOS input `lp` halves its core current, for about 0.55 mW
in all, where the link allows less gain.

```
 50 ohm                                   vdd                vdd
 rf_in --[Lg]--||--+-- M1 (DNW p-well) --- M2 (lvt) --[Ld]--+
              C_dc |        | body       | vcas (6 pF)       +-- mix_out (mixer gate, 100 fF)
                 choke     [Ls]                             C1
                   |        |                               +-- rf_out (50 ohm port)
                   |       gnd                              C2
 iref -> lna_bias -+- vgb -> lna_replica (M1/8, M2/8) -> i_rep -> sense -> v_rep
          pbias, vcas, v_set                                                 |
                   body <---- lna_ota (v_set against v_rep) <----------------+
                   body <---- lna_clamp (sinks above V_T = 4 x 2.5 uA x 32 kohm)
```

## Results

From `signoff run signoff/weilna.toml`, whose last line is SIGNOFF PASS. Each row's source is
read from its run. "Macro extraction" is the drawn macro, the five blocks with all the wiring
between them, extracted by Magic as one netlist (capacitance only), with the gate, source and
tank resistance that the extraction leaves out as estimated resistors in the top netlist. The
clamp's DC bench places the clamp alone and simulates its extraction ("lna_clamp
extraction"). "Model" is the Verilog-A
model that the same run fits to the extracted transistors at each corner. The corners are the
five of the locked limits (tt; ss at 1.14 V, -40 and 85 C; ff at 1.26 V, -40 and 85 C) and four
crossings that the configuration adds (ss at -40 and 85 C with resistors and capacitors low, ff
at 85 C and 1.14 V, ff with resistors and capacitors high); the mismatch rows use 20 samples.

| Row | Limit | Typical | Worst | At | Source |
|---|---|---|---|---|---|
| S21, least over 2.400 to 2.4835 GHz | at least 8 dB | 11.14 dB | 9.41 dB | ss, 85 C, 1.14 V | macro extraction |
| S11, greatest over the band | at most -8 dB | -18.7 dB | -15.0 dB | ff_cold | macro extraction |
| Noise figure at 2.44 GHz | at most 5.5 dB | 3.84 dB | 4.98 dB | ss, 85 C, res low | macro extraction |
| Body-source bias, power-on to steady state | at most 0.45 V | 0.342 V | 0.404 V | ff, res high | macro extraction |
| Body-source bias, 20 samples | at most 0.45 V | | 0.439 V | ff, res high | macro extraction |
| Total power, iref included | at most 1.1 mW | 1.062 mW | | tt only | macro extraction |
| Core current settling to 2% | at most 20 us | 3.50 us | 4.55 us | ss_cold | macro extraction |
| Body loop phase margin | at least 50 deg | 91.2 deg | 89.8 deg | ss_cold | macro extraction |
| Clamp loop phase margin | at least 50 deg | 66.1 deg | 63.9 deg | ss, 85 C, res low | macro extraction |
| Core current | within 20% of typical | 676 uA | 613 to 750 uA | ss_cold and ff_hot samples | macro extraction |
| Settled body, 20 samples | 0.08 to 0.22 V | | 0.107 to 0.190 V | tt and ff, 85 C, 1.14 V, res low | macro extraction |
| Stability factor mu, 10 MHz to 20 GHz | at least 1 | 1 + 8e-7 | 1 + 6e-7 | ff_cold, at 10 MHz | macro extraction |
| Stability factor mu, 1 to 20 GHz | at least 1 | 1.010 | 1.007 | ss_cold_rlow | macro extraction |
| Sleep current, pd high, -10 dBm at rf_in | at most 1 uA | 0.019 uA | 0.820 uA | ff, 85 C, 1.14 V | macro extraction |
| Wake time to 2% of the core current | at most 5 us | 2.88 us | 3.82 us | ss_cold | macro extraction |
| Reference pin headroom to vdd | at least 0.3 V | 0.545 V | 0.429 V | ss_cold | macro extraction |
| Tone gain, -40 dBm at 2.44 GHz, transient | at least 8 dB | 11.27 dB | 9.57 dB | ff, 85 C, 1.14 V | macro extraction |
| IIP3 at 2.44 GHz | at least -20 dBm | -7.6 dBm | -8.5 dBm | ss_hot | model fitted to the macro extraction |
| Model S21 against the transistors, greatest over the band | at most 1 dB | 0.13 dB | 0.15 dB | ss_cold_rlow | model and macro extraction |

The core current over the corners lies between 651 and 729 uA, and together with the
mismatch samples at tt, ss_cold and ff_hot it stays within 0.91 to 1.11 times its typical value
at those corners. At ff_cold, where the nominal current is greatest, a rare sample exceeds 1.2.

The configuration adds rows of the project's own beyond the specification, all met in the same
run: the settled body inside the loop window at every corner and under 20 mismatch samples at
tt and at ff, 85 C, 1.14 V with resistors low; the body-source peak under 20 samples at ff with
resistors high; the core current under 20 samples at ss_cold and ff_hot, within 20% of typical;
the clamp threshold under 20 samples at ss, -40 C, res low; and the stability factor mu above 1
from 10 MHz to 20 GHz at every corner, so that the IP is unconditionally stable with 50 ohm
ports. The datasheet lists each with its figure. All five blocks are drawn, and each passes
Magic's and the kit's KLayout DRC with no error, matches its schematic in LVS, and meets its
own row in `signoff/CELL.toml`.

| Block | Area |
|---|---|
| `lna_core` | 117 x 101 um (11 885 um2) |
| `lna_bias` | 77 x 61 um (4 739 um2) |
| `lna_clamp` | 36 x 24 um (848 um2) |
| `lna_ota` | 40 x 15 um (611 um2) |
| `lna_replica` | 19 x 14 um (271 um2) |
| all five | 18 354 um2 |
| macro `weilna_ip` | 129.7 x 180.7 um (23 439 um2), 1.28 times its blocks |

The macro `weilna_ip` is the part that you place. `make layout` writes it to
`build/gds/weilna_ip.gds` with its abstract `build/lef/weilna_ip.lef`. Its coil pins `lg`,
`src` and `tank` and the output `rf_out` lie on its lower edge, 22.8 to 27.1 um apart, and
the datasheet gives every pin's place. It passes DRC, LVS and its LEF check, and meets S21,
noise figure and mu with the coils in the bench on its own extraction at the five locked
corners, in `signoff/weilna_ip.toml`. `weilna_core` is the same drawing with the body and
v_rep straps cut at the probe points that the loop and junction benches open.
 The datasheet in `doc/datasheet.rst` gives the ports, how to
connect the IP, the curves, the model's parameters at each corner, the layouts and the
project's own rows.

## Half-power mode

Drive `lp` high to run the core at 0.52 of its full current. The set point keeps 0.25 V on
resistors of twice the value, the gate-bias feed drops to a quarter onto half its diode, and the
full-power units of the PMOS bias, the OTA and the clamp switch off, so the body and the clamp's
threshold stay where they are. `lp` low is the specification's amplifier, with every row above
unchanged. You may change `lp` awake or asleep, and together with `pd`. From the same run, on
the macro extraction (the half-power mode's RF rows run at tt and at the normal mode's worst
corners, ss_hot, ss_hot_rlow and ff_cold, so its "worst" covers only those):

| Quantity | lp low, tt | lp low, worst | lp high, tt | lp high, worst | lp high row |
|---|---|---|---|---|---|
| Power, iref included | 1.062 mW | | 0.545 mW | | at most 0.55 mW at tt |
| Core current | 676 uA | 651 to 729 uA | 354 uA | 329 to 380 uA | within 20% of typical, corners and 20 samples at ss_cold (0.91 to 1.10) |
| S21, least over the band | 11.14 dB | 9.41 dB (ss_hot) | 6.12 dB | 3.68 dB (ss_hot) | at least 6 dB at tt |
| S11, greatest over the band | -18.7 dB | -15.0 dB (ff_cold) | -15.6 dB | -15.6 dB (ff_cold) | at most -8 dB at tt |
| NF at 2.44 GHz | 3.84 dB | 4.98 dB (ss_hot_rlow) | 5.78 dB | 7.54 dB (ss_hot_rlow) | at most 6.5 dB at tt |
| IIP3 at 2.44 GHz, from the model | -7.6 dBm | -8.5 dBm (ss_hot) | -13.4 dBm | -14.5 dBm (ss_hot) | measured |
| Settling from power-on | 3.50 us | 4.55 us (ss_cold) | 3.66 us | 4.87 us (ss_cold) | at most 20 us |
| Body-source bias from power-on | 0.342 V | 0.404 V (ff_rhigh) | 0.336 V | 0.392 V (ff_rhigh) | at most 0.45 V |
| Body loop phase margin | 91.2 deg | 89.8 deg | 90.6 deg | 89.5 deg | at least 50 deg |
| Clamp loop phase margin | 66.1 deg | 63.9 deg | 65.2 deg | 63.4 deg | at least 50 deg |

With lp high the settled body stays from 0.101 to 0.152 V at every corner, mu stays at least 1
from 10 MHz to 20 GHz, the clamp sinks 5 uA (twice the half-power OTA's output) within 10.1 mV of
its threshold, and the model's S21 agrees with the transistors within 0.15 dB. The `mode`
bench changes `lp` up and down while awake, changes it asleep before a wake, and changes it
together with `pd` both ways. After each change the core current comes within 2% of its final
value in at most 4.1 us (ss_cold), settles within 0.04% of the same run's first current in
that mode, and the body-source bias stays at most 0.403 V. A planted fault that leaves the set
point's full-power units on with lp high is caught (1.02 mW at tt).

`make touchstone` writes, for each of the nine corners and each mode,
`build/touchstone/weilna_CORNER.s2p` and `weilna_CORNER_lp.s2p`: S-parameters of the extracted
macro with the coils, 50 ohm, from 10 MHz to 20 GHz, followed by the Touchstone noise block
(Fmin in dB, the magnitude and angle of Gamma_opt, Rn/50) fitted to five noise runs with
noiseless sources. At 2.44 GHz their noise figure at 50 ohm equals the noise bench's.

## Getting started

Two commands set everything up and check it:

```
make          # Python environment, gm/ID tables, layouts, model, typical-corner benches, Touchstone files
make check    # pytest, the layouts, the model and its example, the xschem example, signoff run on every configuration, then the plots
```

CI runs `.ci/run`, which installs what it uses and calls `make check`; on a clean clone with 8
cores the whole of it took 19 min 55 s.

`make layout` writes the drawn blocks to `build/gds/`, `make model` compiles
`model/weilna.va` into `build/weilna.osdi`, and `make touchstone` (part of `make`) writes the
extracted S-parameters and noise parameters at every corner, in both modes, to
`build/touchstone/`. `make plots` redraws the datasheet's curves, tables, model cards and
layout pictures in `doc/` from the last sign-off run. `make compression` records, from the same
run, a single-tone sweep of the transistors and
the model and a two-tone sweep of the model at tt and ff_cold in `runs/`. `make two-tone`
records a two-tone sweep of the extracted transistors from -40 to -20 dBm a tone at tt and
ss_hot in `runs/two_tone_*.csv`; it takes about 6 CPU minutes a level, so CI does not run it.
`make sleep-input` records the extracted transistors asleep under a tone at 2.44 GHz from -20 to
+6 dBm available at tt and ff_rhigh, with the netlists of the powerdown bench of the last
sign-off run (or RUN=FOLDER of `signoff sim signoff/weilna.toml powerdown --corner tt,ff_rhigh
--out FOLDER`), in `runs/sleep_input_*.csv`; it takes about 4 CPU minutes a level. `make
s11-asleep` records the input match asleep in `runs/s11_asleep.csv`. CI runs neither.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench and sweep |
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3 with venv | the measurement package `weilna` (numpy, scipy, scikit-rf, matplotlib, pytest from PyPI) |
| GNU make, patch | the build and the planted faults |
| gdstk (PyPI) | the layout scripts |
| OpenVAF | compiles the Verilog-A model for ngspice |
| xschem | the IP's symbol and example schematic in `xschem/`, netlisted in batch by `make xschem-check` |
| Magic, netgen, KLayout | DRC, extraction and LVS, run by signoff; KLayout's Python module (`$PYTHON_EXE`) draws the layout pictures |
| SKY130 (`$PDK_ROOT/sky130A`) | device models and layout rules; signoff supplies them |

Every package named in the specification is served, so none is replaced.

## Open items

`signoff/pending` lists what is not met or not built, with its reason. It is empty: every
block is drawn, and every row of the specification and of the project is met. The power-down pin's rows are
the project's own until the specification gives limits for it. CI prints the list before it
runs.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written subcircuit per block, the macro's `weilna_core.spice` and `weilna_ip.spice`, and the top cell `weilna.spice`; `fingers.py` types out the one-finger rows |
| `benches/` | ngspice decks: `sp`, `stability`, `noise`, `startup`, `powerdown`, the mode changes `mode`, `loop`, `clamp_loop`, `rf`, `clamp_dc`, the asleep match `sp_asleep`, `touchstone` for `make touchstone`, and the clamp block benches `clamp_startup` and `clamp_block_loop`, which carry no row (run them with `signoff sim signoff/weilna.toml BENCH --corner CORNER`); `ip_sp`, `ip_noise` and `ip_stability` place the drawn macro `weilna_ip` with the coils and estimated resistors of `weilna_probed` in the bench; `benches/model/` holds the decks of the model bench, whose command is `python -m weilna.model_bench` |
| `model/` | the Verilog-A model |
| `layout/` | one gdstk script per drawn block, `weilna_core.py`, which draws the macro over them, and their drawing helpers, `draw.py` |
| `src/weilna/` | measurement code that reads the benches' output, and the model bench with its fit |
| `scripts/` | gm/ID tables, compression sweep, plots, datasheet tables and model cards, layout pictures, mismatch record, results table, the xschem check |
| `signoff/` | the whole-circuit configuration, the drawn macro's `weilna_ip.toml`, one configuration per drawn block, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `xschem/` | the xschem symbol `weilna.sym` with its picture, and `weilna_example.sch`, which places it with its sources and loads; `make xschem-check` netlists and runs it |
| `doc/` | datasheet, design review, design notes, plots, model cards and an example deck |
| `runs/` | recorded sweeps, each with the command that made it |
