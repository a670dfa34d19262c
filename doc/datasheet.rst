Weilna datasheet
================

Weilna is a 2.4 GHz low-noise amplifier for SKY130 that draws about 1 mW from 1.2 V. Its
input device is an nfet_01v8 in a deep n-well p-well whose body is forward biased by a
replica loop, so that the core current holds at about 680 uA over process, supply and
temperature while the cascode runs from a supply as low as 1.14 V. An active clamp keeps the
body-source bias below junction turn-on during power-on. A Verilog-A model, fitted to the
extracted transistors at each corner, carries gain, match, noise and the cubic term for
system simulation.

Every figure names its source, read from the run that made it. "Macro extraction" means the
drawn macro, the five blocks with all the wiring between them, extracted by Magic as one flat
netlist (capacitance only), as simulated by ``signoff run signoff/weilna.toml``. A bench that
places one block directly, such as the clamp's DC bench, simulates that block's own
extraction ("lna_clamp extraction"). "Model" means the Verilog-A model with the parameters
that the same run fitted at that corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``rf_in``
     - input
     - 50 ohm antenna input, through the gate coil Lg; DC-blocked on chip
   * - ``rf_out``
     - output
     - capacitive tap of the tank (C1 325 fF, C2 450 fF), for a 50 ohm port
   * - ``mix_out``
     - output
     - the tank node, for the mixer's gate (100 fF assumed)
   * - ``iref``
     - input
     - 10 uA reference current sunk by the IP; it should rise with the supply
   * - ``pd``
     - input
     - power-down, CMOS level on ``vdd``; high puts the IP to sleep. You must drive it.
   * - ``lp``
     - input
     - half-power mode, CMOS level on ``vdd``; high halves the core current. You must drive it.
   * - ``vdd``
     - supply
     - 1.14 to 1.26 V; also ties the deep n-wells
   * - ``vss``
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - -40 to 85 C
   * - Reference current
     - 10 uA
   * - Band
     - 2.400 to 2.4835 GHz
   * - Source and load
     - 50 ohm at ``rf_in`` and ``rf_out``, 100 fF at ``mix_out``

Connecting the IP
-----------------

The three coils are not part of the drawn blocks. You place them as in ``cells/weilna.spice``,
which models each with Q = 10 at 2.44 GHz:

.. list-table::
   :header-rows: 1

   * - Coil
     - Value
     - Between
   * - Lg
     - 9.7 nH, 14.9 ohm
     - ``rf_in`` and the macro's ``lg`` pin
   * - Ls
     - 0.78 nH, 1.2 ohm
     - the macro's ``src`` pin and ``vss``
   * - Ld
     - 7.97 nH, 12.2 ohm
     - ``vdd`` and the macro's ``tank`` pin

The tap capacitors C1 and C2 sit in the core, so ``rf_out`` drives a 50 ohm port directly.
A mixer gate larger than 100 fF on ``mix_out`` pulls the tank below the band, so you must
then retune Ld. Feed ``iref`` with 10 uA from a current source
on ``vdd``; the pin is the gate of a diode-connected nfet and sits at least 0.3 V below
``vdd`` at every corner (row ``iref_headroom_v``), so your source needs no more headroom than
that. Drive ``pd`` low to run the IP, and ``lp`` low for the specification's amplifier or
high for half power. The IP powers up in any order of supply and reference,
and with the reference missing its core current stays below 1.1 uA (see the power-on plot).

Supply current at power-on and wake
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While the cascode bias comes up, the IP draws about 2 mA from ``vdd`` for about a
microsecond, at power-on and again at each wake, more than twice its settled current. Size
your regulator and its decoupling for the peaks below, not for the settled current. They are
the rows ``supply_peak_power_on``, the greatest over the four power-on orders of the
``startup`` bench, and ``supply_peak_wake``, the greater of the two wakes of the
``powerdown`` bench, at each corner of the same run; they are measured, with no limit.

.. include:: peak_current.rst

Power-down
----------

Raise ``pd`` to put the IP to sleep and lower it to wake it. Asleep, the bias block holds
every node: the reference mirror opens at its return and the ``iref`` pin is pulled to
``vdd``, so a reference source on ``vdd`` carries nothing; every PMOS bias diode goes to
``vdd``, so every PMOS unit is off; the gate-bias line, and through the choke M1's gate, the
cascode bias and the body go to ``vss``. The inverter and all the switches sit in the bias
block, and none touches M1's gate directly. The node between M1 and M2 and the OTA's tail are
held only by leakage, so they drift for a few tens of microseconds after sleep entry and
carry no current.

A wake is a power-on with the supply already up: the core current comes within 2% of its
value in at most 3.8 us (ss_cold) and returns to within 0.01% of the value it had before the
sleep. The body-source bias peaks as at power-on. Keep any input at ``rf_in`` at or below
-10 dBm while asleep: with M1 off nothing damps the input, and at ff, 85 C, 1.26 V a -10 dBm
tone at 2.44 GHz takes the sleep current to 0.68 uA, and at 1.14 V to 0.82 uA, against the
1 uA limit. Larger tones draw more and forward bias the input device's junction (see the
sweep below). While awake, keep the input at or below -16 dBm. A stronger tone swings the
cascode's drain beyond the kit's range for its 1.8 V devices.

The rows below are the project's own, at every corner, from the ``powerdown`` bench of the
same run: supply and reference come up together with ``pd`` high, ``pd`` falls at 8 us,
rises at 28 us and falls again at 40 us, and a -10 dBm tone at 2.44 GHz is on ``rf_in`` for
the last 500 ns of the second sleep. The sleep current is the worst of three windows: before
the first wake, after the sleep entry, and under the tone. The reference source of this bench
needs about 0.1 V of headroom, as a real one does.

.. include:: powerdown.rst

.. figure:: powerdown_tt.png

   Core current and body-source bias at tt through the powerdown bench, macro extraction, from
   ``signoff run signoff/weilna.toml``; the shaded spans are asleep.

The sweep below holds the IP asleep under one tone for 1.5 us at each level. At -10 dBm it
draws 0.03 uA at tt and 0.14 uA at ff, 27 C with resistors high. From -6 dBm on the current
rises steeply, to 37 uA at tt and 49 uA at ff_rhigh at 0 dBm, and at +6 dBm the body-source
junction of the input device reaches 0.42 V at tt and 0.45 V at ff_rhigh, the limit that the
specification sets for it. One level of the ff_rhigh sweep (-12 dBm) is listed as failed in
its record: its current, 0.02 uA, still moved by 9% between the last two windows.

.. figure:: sleep_input.png

   Supply current and body-source peak asleep against the level of a tone at 2.44 GHz,
   extraction with the bias block as a schematic (recorded before it was drawn, and not
   run again since), from ``make sleep-input`` on the netlists of ``signoff sim
   signoff/weilna.toml powerdown --corner tt,ff_rhigh``, recorded in
   ``runs/sleep_input_tt.csv`` and ``runs/sleep_input_ff_rhigh.csv``.

While asleep, S11 is at most -4.4 to -4.8 dB over the band at tt, ss_cold and ff_hot, so the
input absorbs about two thirds of the power that reaches it and the antenna sees no match. If
a transmitter shares the antenna, place it with this in mind.

.. figure:: s11_asleep.png

   S11 awake (same run) and asleep (``make s11-asleep``, recorded in
   ``runs/s11_asleep.csv``), macro extraction.

Half-power mode
---------------

Raise ``lp`` to run the IP at half its core current, about 0.55 mW in all, where your link
budget allows less gain and more noise. Lower it for the specification's amplifier, which
``lp`` low leaves as it was. You may change ``lp`` at any time, awake or asleep, and together
with ``pd``.

In the half-power mode two of the four set-point units are off and a second 25 kohm joins
each of the set and sense resistors, so the set point stays at 0.25 V while the loop holds the
core at half its current. The gate-bias feed comes from the same set-point diode and halves
with it, so the body sits where it does at full power. The bias block also turns off four of
the six units on each side of the PMOS bias diode, one of the OTA's two tail units, one of the
clamp's three tail units and two of its four threshold units, whose resistor doubles like the
set resistor's, so the clamp's threshold does not move. The switches sit in the bias block and
the clamp, driven by one inverter in the bias block, and none is in the RF path.

The two modes side by side, from the same run (the rows of the half-power mode are the
project's own; its RF rows run at tt and at the normal mode's worst corners, its safety rows at
every corner):

.. include:: modes.rst

The ``mode`` bench powers up with ``lp`` low, raises ``lp`` at 8 us and lowers it at 16 us
while awake, sleeps at 24 us, raises ``lp`` asleep at 27 us and wakes at 30 us, sleeps and
lowers ``lp`` together at 38 us, wakes at 42 us, sleeps at 50 us and wakes with ``lp`` rising
at 53 us. After each change the core current comes within 2% of its final value in the time
below, and settles within the error below of the first current of the same mode in the run.
The body-source peak is the greatest over the whole bench.

.. include:: mode_changes.rst

.. figure:: modes.png

   S21 and S11 at tt in both modes (transistors from the macro extraction, model dashed), and
   the core current through the ``mode`` bench at tt, from ``signoff run signoff/weilna.toml``.

Using the IP in xschem
----------------------

``xschem/weilna.sym`` is the IP's symbol, with its eight pins: ``rf_in``, ``iref``, ``pd``
and ``lp`` as inputs, ``rf_out`` and ``mix_out`` as outputs, ``vdd`` and ``vss`` as inout.

.. figure:: ../xschem/weilna.png

   The symbol, drawn by xschem from ``xschem/weilna.sym``.

To place it, add the folder to xschem's library path in your ``xschemrc``, with the path
of your copy of the repository::

   append XSCHEM_LIBRARY_PATH :/path/to/weilna/xschem

Then insert ``weilna.sym`` like any other symbol. It is named ``x1`` and so on. The symbol
carries no schematic: xschem writes only the instance line, and the nets follow the pin
order of the subcircuit in ``cells/weilna.spice``, ``.subckt weilna rf_in rf_out mix_out iref
pd lp vdd vss``, whatever way you draw the wires::

   x1 rf_in rf_out mix_out iref pd lp vdd vss weilna

The pin order comes from the symbol's format string, which names each pin, so moving pins
in the symbol editor does not change it. Your deck supplies the subcircuit and the models.
Put them in a code block: an ``.include`` of ``cells/weilna.spice``, given relative to the
folder where ngspice runs the netlist, and the kit's library,
``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`` (or ``ss`` or ``ff``).
ngspice expands ``$PDK_ROOT`` itself. The kit's ngspice start-up file asks for
``set ngbehavior=hsa`` and ``set ng_nomodcheck``. Put them in a ``.spiceinit`` beside the
netlist, as signoff does. ``pd`` and ``lp`` are CMOS inputs on ``vdd``: ``pd`` high powers
the IP down, and ``lp`` high halves its power. You must drive both: tie them low to keep the
IP awake at full power.

``xschem/weilna_example.sch`` shows the connections that the IP needs:

- a 1.2 V source on ``vdd``;
- 10 uA from ``vdd`` into ``iref``;
- ``pd`` and ``lp`` held low by 0 V sources;
- 50 ohm ports on ``rf_in`` and ``rf_out``;
- 100 fF on ``mix_out``;
- a 0 V source ``Vss`` that measures the current leaving ``vss``.

Its code block runs an operating point and an S-parameter point at 2.44 GHz, and prints
the supply current, S21 and S11. Its ``.include`` path, ``../../cells/weilna.spice``, holds
where the netlist runs in ``build/xschem/`` of the repository. If your ``netlist_dir`` is
somewhere else, change the path.

``make xschem-check``, part of ``make check``, tests the symbol against the subcircuit.
``scripts/xschem_check.py`` netlists the example with xschem in batch mode, into
``build/xschem/``, with a HOME of its own there. Each net of the example is named after the
pin that it meets, so the script compares the instance line with the ``.subckt`` line
directly. ngspice then runs the netlist at tt, 1.2 V and 27 C. The check fails unless the
supply current is within 10% of 0.89 mA, S21 at 2.44 GHz is at least 8 dB and S11 at most
-8 dB. The example uses the hand-written cells, not the extraction. It gives 0.885 mA
(1.06 mW, ``iref`` included), S21 11.1 dB and S11 -11.7 dB. A symbol with two pins swapped
fails on the pin order. Its netlist also gives figures far off: with ``rf_in`` and ``rf_out``
swapped, S21 is -33.8 dB, and with ``iref`` and ``pd`` swapped, the supply current is 0.04 mA.

Performance
-----------

The rows below hold at the five locked corners (tt; ss at 1.14 V, -40 and 85 C; ff at 1.26 V,
-40 and 85 C) and at four crossings (ss at 1.14 V, -40 and 85 C with resistors and capacitors
low; ff at 1.14 V, 85 C; ff at 1.2 V, 27 C with resistors and capacitors high). Each mismatch
row takes 20 samples with signoff's fixed seeds at each of its corners: the body window and
the core current at tt, the body-source peak at ff, 27 C with resistors high, the body window
again at ff, 85 C, 1.14 V with resistors low, the core current again at ss_cold and ff_hot,
and the clamp threshold at ss, -40 C, res low. The core current is greatest at ff_cold, which
no mismatch row samples. There a rare mismatch sample exceeds 1.2 times the typical value.
The last line of the run is SIGNOFF PASS.

.. include:: results.rst

The core current over the corners lies between 651 and 729 uA, and with the mismatch
samples at tt, ss_cold and ff_hot it stays within 0.91 to 1.11 times its typical value of
676 uA. The four planted faults of this configuration are caught: the OTA's inputs swapped
(power 2.01 mW at tt), the gate-bias diode's feed units on the cascode bias (IIP3
-21.6 dBm at tt, from the model fitted to that faulty circuit), the body switch driven
by the inverted ``pd`` (body after a wake 0.003 V at ff_cold, below the window), and the set
point's full-power units left on with ``lp`` high (half-power power 1.02 mW at tt). The rows
whose names begin with ``lp_`` and ``mode_`` are those of the half-power mode (see that section).

Curves
------

.. figure:: s_parameters.png

   S21 and S11 at the five locked corners, macro extraction (solid) and model (dashed), from the
   model bench of ``signoff run signoff/weilna.toml``.

.. figure:: noise_figure.png

   Noise figure at 2.44 GHz for each corner of the same run, macro extraction.

.. figure:: startup_tt.png

   Core current and body-source bias at tt for the four power-on orders, macro extraction, same
   run: supply and reference together in 1 us (reference), the reference 5 us late (late),
   a 20 ns supply edge (fast), and no reference (missing). The reference run draws up to
   2.3 mA for about 1 us while the cascode bias comes up, and the clamp holds the body near
   0.34 V until the replica conducts.

.. figure:: linearity.png

   Left, the transducer gain of one tone at 2.44 GHz against input level at tt and ff_cold,
   macro extraction (points) and model (dashed). Right, the model's tones and third-order products
   for two tones at 2.440 and 2.441 GHz, with the lines of slope 1 and 3 meeting at IIP3.
   Both come from ``make compression`` on the cards and netlists of the same run and are
   recorded in ``runs/compression_*.csv`` and ``runs/intermodulation_*.csv``.

The gain expands with level: by 0.08 dB at -28 dBm and 0.6 dB at -18 dBm at tt. The
transistors fall back from about -18 dBm, where the model's cubic keeps rising, so the model
is valid for levels up to about -20 dBm in each tone. The 1 dB compression point lies above
-16 dBm at both corners.

Stability
---------

With 50 ohm ports the IP is unconditionally stable from 10 MHz to 20 GHz at every corner:
the Edwards-Sinsky factor mu stays above 1 (row ``stability_mu``, from the ``stability``
bench of the same run, macro extraction). So no passive source on ``rf_in`` and no passive load on
``rf_out``, a high-Q reactive one included, can make it oscillate. The least mu over the
sweep lies at 10 MHz, where both ports are nearly open through the coupling capacitors and
mu tends to 1 from above. From 1 to 20 GHz, where an output with gain is most at risk, mu
stays clear of 1, as the table below gives. A 2 ohm met3 resistor under the output tap's shunt
capacitor C2 provides the damping: without it, the drawn wiring capacitance at the tank node
let the cascode show a negative conductance at ``rf_out`` from about 6 GHz up.

The table below gives the least mu at each corner of the same run over the whole sweep (row
``stability_mu``) and from 1 GHz up (row ``stability_mu_above_1g``, which must be at least 1 at
every corner). Read your margin from the second column: the first is set at 10 MHz, where the
input's capacitive tap is lossless and mu lies within 1e-6 of 1 at every corner.

.. include:: stability.rst

.. figure:: stability.png

   Stability factor mu at the nine corners, macro extraction, from the ``stability`` bench of
   ``signoff run signoff/weilna.toml``; the band is shaded.

Intercept of the transistors
----------------------------

The row ``iip3`` comes from the model: a memoryless cubic whose term a3 is fitted to the
single-tone gain of the transistors from -50 to -28 dBm. A two-tone transient of the
extracted transistors at 2.44 and 2.46 GHz tells you how far that figure carries. Each level
runs 620 ns from the operating point, and the tones and products are read over 200 ns of
whole periods from 420 ns on, once the bias has taken up the tones (a window from 20 ns read
the intercept 0.7 dB low at -30 dBm). The table and the figure below come from one record, made
with the bias block as a schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model IIP3
     - Transistors at -40 dBm
     - Transistors at -30 dBm
     - Products' slope, -40 to -30 dBm
   * - tt
     - -7.6 dBm
     - -9.4 dBm
     - -7.6 dBm
     - 3.2 falling to 2.4 dB/dB
   * - ss_hot
     - -8.3 dBm
     - -10.9 dBm
     - -9.5 dBm
     - 3.1 falling to 2.5 dB/dB

Below about -37 dBm the products rise at 3 dB per dB, as a cubic's do, and there the
transistors' intercept lies 1.9 dB (tt) to 2.6 dB (ss_hot) below the model's. From -35 to
-27.5 dBm the products rise more slowly, 2.3 to 2.6 dB per dB, so the intercept read at one
level climbs and meets the model's near -30 dBm at tt. Above -25 dBm higher orders take over:
at tt the products pass through a null near -22.5 dBm, and the intercept read there means
nothing. So for a receiver budget at small signals, take IIP3 up to 2.6 dB below the model's
figure, -10.9 dBm at ss_hot, still 9 dB above the specification's -20 dBm. In a system
simulation the model's products at small signals come out up to 5 dB low, twice the
intercept's difference.

.. figure:: two_tone.png

   Transistor two-tone sweep at tt and ss_hot, extraction with the bias block as a
   schematic (recorded before it was drawn, and not run again since), from ``make two-tone`` on the
   netlists of ``signoff sim signoff/weilna.toml model --corner tt,ss_hot``, recorded in
   ``runs/two_tone_tt.csv`` and ``runs/two_tone_ss_hot.csv``. Left, tones and third-order
   products against the lines of the model's IIP3; right, the intercept read at each level.

What the figures leave out
--------------------------

- The coils are lumped models with Q = 10 at 2.44 GHz and no self-resonance. A coil of lower
  Q costs gain and, for Lg, noise figure.
- A capacitance-only extraction does not see resistance. M1's gate poly and contacts with the
  strap to the lg pin (3.08 ohm), the source strap to Ls (0.84 ohm) and the tank strap (0.64 ohm)
  are reckoned by hand from the drawn geometry and placed as resistors beside the coils in
  ``cells/weilna.spice``. The macro's straps to the pins carry 0.08, 0.04 and 0.14 ohm of these.
  The 0.2 ohm of the rf_out strap is left out beside the 50 ohm port, and the 9 ohm of the gate
  feed beside the choke's 42 kohm.
- The deep n-well and p-well junctions are extracted as capacitance only. M1's body junction
  current is read at the core's body pin by the startup bench: 0.02 nA at tt and 6.2 nA at
  ff, 85 C, 1.14 V.
- Mismatch is sampled at one corner for each row, or two for the core current's, 20 samples
  at each, and not at every corner. Twenty samples give a sigma only to about 16%. The
  body-source peak at ff with resistors high lies about 4.0 sigma under 0.45 V, and the
  settled body at ff, 85 C, 1.14 V about 3.3 sigma under the window's top, so a rare part can
  exceed either.
- The sleep current is read under a -10 dBm tone 500 ns long, which settles within about
  100 ns, and 12 us after the sleep entry. The node between M1 and M2 and the OTA's tail are
  still drifting then by leakage, by about a tenth of a microampere at tt; their drift is
  part of the figure.
- IIP3 comes from the model, because a two-tone run of the transistors takes about 6 CPU
  minutes a level, too long for CI. ``make two-tone`` records one sweep of the transistors
  outside CI; it is described above.

Behavioural model
-----------------

``model/weilna.va`` is compiled by OpenVAF with ``make model`` into ``build/weilna.osdi``. It
has the ports ``rf_in``, ``rf_out``, ``mix_out`` and ``vss`` and holds small-signal and cubic
behaviour only, with no DC levels: ``mix_out`` sits at 0 V rather than at the supply. Its
equations are

- an input series R, L and C (``r_in``, ``l_in``, ``c_in``), with v the voltage across C;
- a drain current gm (v + a3 v^3) drawn from the tank node ``mix_out``, where a positive a3
  is gain expansion;
- a parallel R, L and C tank (``r_tank``, ``l_tank``, ``c_tank``) on ``mix_out``, with C1
  to ``rf_out`` and C2 from ``rf_out`` to ground (``c1`` and ``c2``, 325 fF and 450 fF);
- an input-referred series noise voltage ``en`` and shunt noise current ``in``, uncorrelated.

The model bench fits these at each corner and in each mode from the extracted transistors:
the input network from S11 and the tank from S22 over the band, gm from S21, en and in from
.noise with 50 and 100 ohm sources, and a3 from the single-tone gain at six levels from -50
to -28 dBm.
``c_tank`` leaves out the 100 fF mixer gate, which the benches load ``mix_out`` with, so
you must place your own load. The model's noise figure equals the transistors' at 2.44 GHz
by construction.

.. include:: model_parameters.rst

``doc/weilna_model.spice`` holds two cards per corner, written from the same run:
``weilna_CORNER`` with lp low (full power) and ``weilna_CORNER_lp`` with lp high (half power),
such as ``weilna_tt`` and ``weilna_tt_lp``. Pick the card of the mode that you drive lp to,
because the model has no lp pin of its own. To use the model in your own deck, load the compiled
model in the control section, include the cards, and place an instance whose name starts
with N. ``doc/model_example.sp``, which ``make check`` runs, prints S21 and S11 at tt:

.. code-block:: spice

   .include weilna_model.spice
   vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
   vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
   cmix mix_out 0 100f
   nlna rf_in rf_out mix_out 0 weilna_tt
   .control
   pre_osdi ../build/weilna.osdi
   sp lin 3 2.40g 2.48g
   .endc

``make`` also writes the extracted S-parameters and noise parameters at every corner to
``build/touchstone/weilna_CORNER.s2p``, and those of the half-power mode to
``weilna_CORNER_lp.s2p``, for your own system simulation. Each file holds the S-parameters
from 10 MHz to 20 GHz and, after them, the Touchstone noise block: Fmin in dB, the magnitude
and angle of Gamma_opt, and Rn/50, for a source at 290 K. The noise parameters are fitted to
noise runs with five noiseless sources (25, 50 and 100 ohm, and 50 ohm with 1.3 pF or with
0.2 pF in series), and give back the noise figure of the 50 ohm noise bench at 2.44 GHz.

Bias and loop
-------------

.. list-table::
   :header-rows: 1

   * - Block
     - Current at tt, lp low
     - Current at tt, lp high
     - Role
   * - core
     - 676 uA
     - 354 uA
     - input device (72 fingers of 4 um) and lvt cascode (48 fingers)
   * - replica
     - 85 uA
     - 44 uA
     - one-eighth copy on the shared body
   * - bias
     - 100 uA
     - 46 uA
     - reference current, PMOS shares, gate-bias diode, cascode bias, set and sense, and the
       power-down and half-power inverters and switches
   * - OTA
     - 5 uA
     - 2.5 uA
     - drives the body, compensated by the 6 pF body capacitor
   * - clamp
     - 17.5 uA
     - 10 uA
     - sinks from the body above V_T = 4 x 2.5 uA x 32 kohm (0.34 V at tt), or 2 x 2.5 uA x
       64 kohm with lp high

The body loop crosses unity near 600 kHz with about 90 degrees of margin. The clamp loop,
while it conducts, has 66 degrees of margin at tt.

Layout
------

Every block is drawn by a gdstk script in ``layout/`` (``make layout``). Each passes Magic's
and the kit's KLayout DRC with no error and matches its schematic in LVS, in its own
configuration ``signoff/CELL.toml``. ``layout/weilna_core.py`` places the five blocks and
draws every net between them as straight straps. It writes two cells: ``weilna_ip``, the
part that you place, with its abstract ``build/lef/weilna_ip.lef``, and ``weilna_core``, the
same with the body and v_rep straps each cut once at the probe points that the loop and
junction benches open. Both pass DRC and LVS, and ``weilna_ip`` also its LEF check, in
``signoff/weilna_ip.toml``.

The macro is 129.7 x 180.7 um (23 439 um2), 1.28 times the 18 354 um2 of its blocks. The
core sits at the bottom, the bias block above it across a 6 um channel, and the replica,
clamp and OTA in a column beside the bias block. A met1 vss ring over substrate taps runs
around the edge, with a met5 vdd ring over it. The body and v_rep straps stay in the upper
part, over 90 um from the tank and rf_out straps. Origin at the lower left corner:

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Centre x, y (um)
     - Size (um)
   * - ``lg``
     - met3
     - 27.115, 0.5
     - 4.0 x 1.0
   * - ``src``
     - met3
     - 52.830, 0.5
     - 6.0 x 1.0
   * - ``tank``
     - met3
     - 75.615, 0.5
     - 6.0 x 1.0
   * - ``rf_out``
     - met4
     - 102.665, 0.5
     - 4.0 x 1.0
   * - ``iref``
     - met4
     - 0.5, 149.030
     - 1.0 x 1.0
   * - ``pd``
     - met3
     - 79.680, 180.235
     - 0.6 x 1.0
   * - ``lp``
     - met3
     - 74.090, 180.235
     - 0.6 x 1.0
   * - ``vdd``
     - met5
     - the ring, 3 um wide
     -
   * - ``vss``
     - met1
     - the ring, 2 um wide
     -

The three coil pins and ``rf_out`` lie on the lower edge, 22.8 to 27.1 um apart. Place the
coils below that edge.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Floorplan
   * - ``lna_core``
     - 117 x 101 um
     - M1 in four rows of 18 fingers in one deep n-well, gates contacted at both ends;
       M2 in four rows beside it under lvtn; C_body and C_vcas above, C_dc at the gate,
       C1 and C2 at the tank
   * - ``lna_replica``
     - 271 um2
     - M1/8 and M2/8 with the core's finger, in a deep n-well of its own
   * - ``lna_ota``
     - 611 um2
     - common-centroid pair with end dummies in a well on the tail, interdigitated mirror
   * - ``lna_bias``
     - 77 x 61 um
     - gate-feed, set and sense units interdigitated in two-finger units with end dummies,
       sense copies in the middle of their rows; the reference diode and its copies in one
       row; the gate-bias diode with M1's finger and contacts beside its cascode; choke,
       filter and cascode resistors in one bank, set and sense resistors mirrored in a
       second, each bank between dummy segments; filter capacitor beside the banks; the
       power-down switches in one column at the right edge under the pd and pd_n rails, so
       that no pd line crosses the matched rows, except the gate's own pull-down, which sits
       beside the choke's head and takes pd along the lower edge; the half-power units
       interleaved with the always-on ones in each split row, centred on the same finger, the
       second set and sense resistors beside the first with their bypass switches mirrored,
       and the mode's inverter and transmission gates over the filter capacitor and beside
       the gate-bias diode
   * - ``lna_clamp``
     - 848 um2
     - interdigitated pair with dummies, tail and threshold units centred in one row, the
       two V_T resistors in four segments with end dummies and their bypass switch at the
       joint, sink and mirror in one row

.. figure:: layout_lna_core.png

   The core (``make plots`` from ``build/gds/lna_core.gds``).

.. figure:: layout_lna_replica.png

   The replica.

.. figure:: layout_lna_ota.png

   The OTA.

.. figure:: layout_lna_clamp.png

   The clamp.

.. figure:: layout_lna_bias.png

   The bias block.

.. figure:: layout_weilna_ip.png

   The macro ``weilna_ip``, coil pins and ``rf_out`` on the lower edge.
