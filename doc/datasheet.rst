Weilna datasheet
================

Weilna is a 2.4 GHz low-noise amplifier for SKY130. Its input device is an nfet_01v8 in a
deep n-well p-well whose body is forward biased by a replica loop, so that the core current
holds at about 680 uA over process, supply and temperature while the stack runs from 1.2 V.
You connect the antenna to ``rf_in``, the mixer's gate to ``mix_out`` and, for measurement,
a 50 ohm port to ``rf_out``. Every figure below comes from ``signoff run signoff/weilna.toml``
unless another run is named, with the core, replica, OTA and clamp drawn and extracted
(capacitance only) and the bias block as a schematic with estimated wire loads. No figure
comes from the Verilog-A model yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``rf_in``
     - input
     - 50 ohm antenna input, DC-blocked on chip after the gate coil
   * - ``rf_out``
     - output
     - capacitive tap of the tank, 50 ohm port
   * - ``mix_out``
     - output
     - the tank node, for the next mixer's gate (100 fF assumed)
   * - ``iref``
     - input
     - 10 uA reference current sunk by the IP; it should rise with the supply
   * - ``vdd``
     - supply
     - 1.14 to 1.26 V; also ties the deep n-wells
   * - ``vss``
     - ground
     -

The coils Lg (9.9 nH), Ls (0.78 nH) and Ld (8.0 nH) are modelled with Q = 10 at 2.44 GHz
and lie outside the drawn blocks, in ``cells/weilna.spice``.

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

Performance
-----------

Worst over the five locked corners and the four crossings (ss at -40 C and 85 C with
resistors and capacitors low, ff at 85 C and 1.14 V, ff with resistors and capacitors high);
the rows marked so also over 20 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
   * - S21, least over the band
     - at least 8 dB
     - 11.22 dB
     - 9.46 dB (ff, 85 C, 1.14 V)
   * - S11, greatest over the band
     - at most -8 dB
     - -18.2 dB
     - -14.6 dB (ff_cold)
   * - Noise figure at 2.44 GHz, source at 290 K
     - at most 5.5 dB
     - 3.84 dB
     - 4.98 dB (ss, 85 C, res low)
   * - Transducer gain, -40 dBm tone, transient
     - at least 8 dB
     - 11.34 dB
     - 9.61 dB (ff, 85 C, 1.14 V)
   * - Body-source bias, power-on to steady state
     - at most 0.45 V
     - 0.350 V
     - 0.414 V (ff, res high)
   * - Total power, iref included
     - at most 1.1 mW
     - 1.025 mW
     - tt only
   * - Settling of the core current to 2%
     - at most 20 us
     - 3.40 us
     - 4.42 us (ss_cold)
   * - Core current
     - within 20% of typical
     - 676 uA
     - 585 to 730 uA (mismatch), 650 to 728 uA (corners)
   * - Body loop phase margin
     - at least 50 deg
     - 90.8 deg
     - 89.5 deg (ss_cold)
   * - Clamp loop phase margin, clamp conducting
     - at least 50 deg
     - 65.5 deg
     - 63.3 deg (ss, 85 C, res low)
   * - Settled body voltage (project row, also mismatch)
     - 0.08 to 0.22 V
     - 0.155 V
     - 0.137 to 0.195 V, 0.090 to 0.211 V (mismatch)
   * - Cascode bias headroom (project row)
     - at least 0.15 V
     - 0.352 V
     - 0.213 V (ss_cold)
   * - Clamp knee above V_T (project row)
     - at most 20 mV
     - 7.8 mV
     - 15.5 mV (ss, -40 C, res low)
   * - Clamp current at 0.22 V body (project row)
     - at most 0.2 uA
     - 0.00001 uA
     - 0.0009 uA (ff, 85 C, 1.14 V)
   * - Clamp threshold, 20 samples at ss, -40 C, res low (project row)
     - at least 0.22 V
     -
     - 0.242 V
   * - IIP3, from the model
     - at least -20 dBm
     - open
     - the model is not built

The resistance that a capacitance-only extraction leaves out (M1's gate poly and contacts,
the source strap to Ls and the tank strap) is reckoned from the drawn geometry and placed as
resistors beside the coils in ``cells/weilna.spice``; the well junctions are extracted as
capacitance. Mismatch is sampled at tt and, for the clamp threshold alone, at ss, -40 C,
res low; at ff with resistors high a block-level run of 20 samples put V_T as high as
0.447 V, so the 0.45 V body-source row has little margin there in a rare sample. M1's body
junction current, read at the core's body pin by the startup bench,
is 0.02 nA at tt and 6.2 nA at ff, 85 C, 1.14 V.

Curves
------

.. figure:: s_parameters.png

   S21 and S11 at the five locked corners (extracted blocks, ``signoff run signoff/weilna.toml``).

.. figure:: startup_tt.png

   Core current and body-source bias at tt for the four power-on orders (extracted blocks,
   same run).
   The reference run draws up to 2.3 mA for about 1 us while the cascode bias comes up,
   and the body clamp holds the body near 0.35 V until the replica conducts.

Linearity
---------

The single-tone sweep of ``make compression`` (schematic, transient tone at 2.44 GHz) is
recorded in ``runs/compression_tt.csv`` and ``runs/compression_ff_cold.csv``. The gain rises
with level up to -18 dBm (0.8 dB of expansion at tt) and falls again at -16 dBm, so the 1 dB
compression point lies above -16 dBm at both corners. The cubic fitted below -28 dBm puts the
IIP3 at -10.6 dBm at tt and -6.6 dBm at ff_cold. These are estimates from the transistors; the
IIP3 row of the specification is judged on the Verilog-A model, which is not built yet.

Bias and loop
-------------

.. list-table::
   :header-rows: 1

   * - Block
     - Current at tt
     - Role
   * - core
     - 676 uA
     - input device (72 fingers of 4 um) and lvt cascode (48 fingers)
   * - replica
     - 85 uA
     - one-eighth copy on the shared body
   * - bias
     - 70 uA
     - reference current, PMOS shares, gate-bias diode, cascode bias, set and sense
   * - OTA
     - 5 uA
     - drives the body, compensated by the 6 pF body capacitor
   * - clamp
     - 17.5 uA
     - sinks from the body above V_T = 4 x 2.5 uA x 33 kohm (0.35 V at tt)

The body loop crosses unity near 600 kHz with about 90 degrees of margin. The clamp loop,
while it conducts, has 65 degrees of margin at tt.

Layout
------

The core, replica, OTA and clamp are drawn by the gdstk scripts in ``layout/`` (``make
layout``). Each passes Magic's and the kit's KLayout DRC with no error and matches its
schematic in LVS, in its own configuration ``signoff/CELL.toml``.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Floorplan
   * - ``lna_core``
     - 117 x 102 um
     - M1 in four rows of 18 fingers in one deep n-well, gates contacted at both ends;
       M2 in four rows beside it under lvtn; C_body and C_vcas above, C_dc at the gate,
       C1 and C2 at the tank
   * - ``lna_replica``
     - 271 um2
     - M1/8 and M2/8 with the core's finger, in a deep n-well of its own
   * - ``lna_ota``
     - 611 um2
     - common-centroid pair with end dummies in a well on the tail, interdigitated mirror
   * - ``lna_clamp``
     - 772 um2
     - interdigitated pair with dummies, V_T resistor in two segments with end dummies,
       sink and mirror in one row

.. figure:: layout_lna_core.png

   The core (``make plots`` from ``build/gds/lna_core.gds``).

.. figure:: layout_lna_replica.png

   The replica.

.. figure:: layout_lna_ota.png

   The OTA.

.. figure:: layout_lna_clamp.png

   The clamp.
