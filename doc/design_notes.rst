Design notes
============

Each entry is a failure met while the circuit was designed, with its cause and its fix.
Figures are from ngspice runs of the schematic at the corner named.

Erratic body current from the p-well diode
------------------------------------------
The first operating points put the body anywhere from 0.05 V to 0.62 V, and a block held
its body pin at microamperes that no device could supply. The kit's p-well to deep n-well
diode (``sky130_fd_pr__model__parasitic__diode_pw2dn``) caused it: its series resistance
scales to about 1e-12 ohm at a few hundred um2, and the rounding error of that branch
reaches microamperes. The diode was taken out of ``lna_core`` and ``lna_replica``. Its
zero-bias capacitance, about 0.3 pF, is small beside the 6 pF body capacitor. The deep n-well to
substrate diode (``ps2dn``) stayed in at first, but it left the schematics too once the core and
replica were drawn: Magic extracts the deep n-well and its p-well as capacitors on this kit, so a
well diode in a drawn block's schematic has no layout counterpart and fails LVS. Until a block is
drawn, its well capacitance is part of its estimated wire loads.

OTA offset at the low end of its output
---------------------------------------
The body loop settled with v_rep 30 mV above v_set, so the core ran 12% off its set
current. The first OTA had an nfet_01v8 mirror of L 1 um whose diode sat at 0.6 V, which
left the input pair's diode-side device only 0.15 V of Vsd. The mirror became an
nfet_01v8_lvt at L 2 um in weak inversion (diode near 0.43 V) and the pair went to L 2 um.
The systematic offset is now 9 mV at tt, which adds 4% to the core current.

Set current copied through short devices
----------------------------------------
Twenty mismatch samples spread the core current from 540 uA to 984 uA (sigma 17%). The set
current was copied from the gate-bias diode by one 4 um / 0.15 um finger, whose threshold
mismatch alone is 6 mV. The reference current now enters a long-channel diode
(nfet_01v8, 2 x 4/2 um) whose copy makes pbias, and pbias feeds the gate-bias diode and
every share. The spread fell to 611 uA to 749 uA (sigma 5.9%).

Too little gain at the hot corners
----------------------------------
With 550 uA in a 64-finger input device, S21 was 9.9 dB at tt and 7.8 dB at ss_hot and
ff_hot. Making the tank coil larger did not help: the loss of the Q 10 drain coil set the
gain, and the tap was already near a power match. The cascode gate decoupling was raised
from 2 pF to 6 pF (vcas swung a seventh of the cascode node), the input device went to 72
fingers and the set core current to 640 uA. S21 is now 11.1 dB at tt and 8.8 dB at ff_hot.
Total power is 0.98 mW at tt.

Gate-bias share and the loop window
-----------------------------------
With the gate-bias diode carrying 64% of the core current at zero body bias, the body sat
at 0.07 V at ss_cold, where the OTA's output device leaves saturation. The input device
went from 64 to 72 fingers and the core current up, so the share is now 51% and the
settled body lies between 0.145 V and 0.199 V over the corners.

Tian's method on the clamp
--------------------------
Tian's probe at the clamp's port read a loop gain of 1e-11. The clamp senses and sinks at
one port, so its loop closes inside the block and Tian's combination of the two runs is
zero for it. The clamp loop bench now takes the ratio of the clamp's admittance to the
load's from the voltage-injection run (``weilna.loop.one_port_loop_gain``).

Repeated time stamps in the tone records
----------------------------------------
The compression sweep stopped at -18 dBm because two samples of the transient record had
the same time. ngspice writes eight significant digits by default, which is 0.1 ps at
10 us. The benches that write waveforms now set ``numdgt=12``.

Slow tone transient
-------------------
The first tone bench ran for more than eight minutes, because ngspice caps the time step
at the print step and a 5 ps step held over the 10 us of bias settling. The tone is now a
piecewise-linear sine of 16 pieces a period with a 1 ns print step, so ngspice steps
coarsely while the bias settles and at the corners of the tone during it. The run takes
15 s and gives 11.13 dB at tt, against 11.24 dB of S21 at 2.44 GHz from the S-parameter bench.

Stale core current after a reset
--------------------------------
The late and fast power-on runs first reported their core current as one constant, the
reference run's last value, so they settled at once and hid any dead start. ``reset``
drops a ``save`` command given in the control block, and an unsaved device probe such as
``@r.xdut.rld[i]`` then reads back as its last value. The startup bench saves with a
``.save`` card, which survives the reset, and ``weilna.startup`` fails a timed run that
does not start from zero core current.

A deep n-well tie for the replica
---------------------------------
The replica's p-well sits in a deep n-well of its own beside the core, and that well must be
tied to the supply. ``lna_replica`` therefore has a ``vdd`` port, which the plan's port list
did not give it.

Core current spread from the bias units
---------------------------------------
Once the well diodes left the core and replica, the 20 mismatch samples at tt drew new
values, and one settled the body at 0.221 V, above the loop window. Widening the gate-bias
diode to lower the body's spread then showed how much of it came from the set point: the
core current spread from 559 to 767 uA (sigma 9%). The set and sense currents were copies of
the w=2 l=1 pbias unit, whose threshold mismatch is a large share of its current near
threshold. The set point now has its own long-channel reference copy and diode, and the set
and sense copies are 4/2 um units, four of them on each side. The gate-bias diode has six of
M1's fingers, fed by 13 units, with its cascode widened to keep M2's current density. Over 20
samples at tt the core current now lies between 617 and 746 uA (sigma 4.1%) and the body
between 0.125 and 0.183 V (sigma 19 mV), all on the schematic. Total power at tt rose from
0.978 to 1.035 mW.

Clamp threshold spread at the slow, cold crossing
-------------------------------------------------
The clamp's threshold V_T came from one pbias unit in a 129 kohm res_high_po. Its sigma over
20 block-level samples was 21 mV, enough to bring a sample below the 0.22 V top of the body
loop's window at ss, -40 C, 1.14 V with resistors low, where V_T is lowest (0.261 V). Runs of
200 seeds at that crossing split the spread into the unit's own draw (6.8% of V_T), the pbias
diode's draw that every unit shares (4.8%) and the resistor (0.3%). V_T now comes from four
units in 32.25 um of res_high_po (33 kohm), drawn as two segments. Over the 20 samples of
row ``clamp_threshold_mismatch`` (signoff's seeds, ``signoff run signoff/weilna.toml``) the
sigma fell from 20.7 mV to 13.0 mV on the schematic, and the least sample rose from 0.235 V
to 0.245 V; on the extracted clamp the least sample is 0.242 V. With signoff's seeds no
sample had been below 0.22 V before the change. The four units cost 7.5 uA of supply current.

Drawing the core
----------------
The core was drawn with M1 as four rows of 18 fingers in one deep n-well and M2 as four rows
of 12 beside it. The first extraction carried less drain capacitance on the tank than the
schematic's junction estimate, so the resonance moved up and the tap was retuned once, on
the extracted core over the five locked corners: C1 from 295 fF to 325 fF and C2 from
630 fF to 450 fF. Figures from ``signoff sim`` of the sp and noise benches, before the
resistance that the extraction leaves out was added:

.. list-table::
   :header-rows: 1

   * - Netlist
     - S21, S11, NF at tt (dB)
     - S21, S11, NF at ff_hot (dB)
   * - schematic with wire loads
     - 11.08, -16.85, 3.52
     - 8.80, -14.20, 4.39
   * - extracted core, first tap
     - 11.80, -15.28, 3.56
     - 9.06, -13.23, 4.46
   * - extracted core, retuned tap
     - 11.83, -16.79, 3.53
     - 10.18, -14.42, 4.39

The gate, source and tank resistance that a capacitance-only extraction does not see was
then reckoned from the drawn geometry and placed in the top netlist (3.6, 0.8 and 0.5 ohm).
With it, ``signoff run signoff/weilna.toml`` on the four extracted blocks gives S21 of at
least 9.44 dB (ff, 85 C, 1.14 V) and NF of at most 5.01 dB (ss, 85 C, 1.14 V, resistors
low), against 8.85 dB and 4.70 dB on the schematic. The drawn core thus cost no S21 once
retuned, but 0.31 dB of NF at the worst corner, over the 0.3 dB that the plan allowed, and
almost all of it gate resistance: each gate end had a single poly contact (about 150 ohm),
so a finger came to about 217 ohm and M1 to 3.0 ohm. The gate ends now carry two stacked
contacts, in the replica too so that its finger stays M1's, which brings a finger to about
179 ohm and the gate estimate from 3.6 to 3.0 ohm with the strap. NF at that corner fell from
5.015 dB to 4.978 dB (``signoff sim signoff/weilna.toml noise --corner ss_hot_rlow``), a
layout cost of about 0.26 dB.

Capacitance counted beside each MIM
-----------------------------------
The extraction adds a met3 to met4 overlap capacitance of about 84 aF/um2 over every MIM
capacitor, about 4% of each, because the kit's Magic rules see the top plate's met4 over the
met3 bottom plate as well as the device itself (128 fF from lg to vg beside C_dc, 15 fF
from the tank to rf_out beside C1). The tap was retuned on this extraction, so the figures
include it and lean to the pessimistic side.

Tank and match fitted on a skewed basis
---------------------------------------
The first fit of the model's input network found no series R, L and C at tt and reported an
elastance of -1e-30 1/F. The least-squares basis held omega (about 1.5e10) beside 1/omega
(about 7e-11), twenty orders apart, so the solver dropped the second column. Both columns
are now scaled to the band's centre before the fit. The fit takes only the band's 168
points of the 0.5 MHz grid, and across the nine corners the model's S21 then lies within
0.14 to 0.16 dB of the extracted transistors (``signoff sim signoff/weilna.toml model``).

Intercept read at too high a level
----------------------------------
The two-tone run of the model first drove -30 dBm in each tone. With the cubic of the
planted gate-feed fault (a3 near 100 1/V2) this lifted the tones by about 1 dB and read the
intercept 1.1 dB above the -19.8 dBm that the cubic itself gives at ss, -40 C, res low. The
tones are now at -40 dBm, where the nominal cubics (a3 of 2 to 12 1/V2) lift them by less
than 0.05 dB.

Spurious products from uneven time steps
----------------------------------------
``make compression`` swept the model's two tones from -50 to -20 dBm at tt and found the
third-order products rising 15.7 dB and then 11.6 dB for the first two 5 dB steps, where a
cubic gives 15 dB. The deck had set reltol=1e-6, with which ngspice shortened the 5 ps step
to as little as 1.4 ps wherever the signal curved, and the uneven steps left spurious
products about 81 dB below the tones. The intercept read at -50 dBm was -9.43 dBm against
-7.71 dBm from the cubic. With the default tolerances every step is 5 ps and the same run
reads -7.67 dBm. Linear interpolation on uneven steps leaks the tones into the products'
bins in the same way, at about 60 dB below, so the records are resampled through a cubic
spline before the Fourier sums.

A model fault that reaches the intercept
----------------------------------------
A slip in the bias block has to cut the intercept from about -8 dBm to below -20 dBm, which
a cubic term ten or more times larger does. The first candidates moved it too little at tt:
the cascode bias resistor at a tenth of its length (-13.5 dBm, the input device near the
edge of saturation), the core's body tied to ground (-12.4 dBm), the source coil at 0.78 pH
(-10.2 dBm) and the gate diode fed by one unit instead of 13 (-17.4 dBm, 163 uA in the
core). With the 13 feed units' gates on vcas instead of pbias they pass a fraction of a
microampere, the loop drives the body to the clamp, and the core runs at 56 uA in weak
inversion. The intercept then falls to -21.1 dBm at tt and -20.6 dBm at ss_hot, so the
iip3 row catches it (``tests/faults/gate_feed_on_vcas.patch``).

Negative output resistance above 6 GHz
--------------------------------------
A sweep from 10 MHz to 20 GHz on the extracted core (``signoff sim signoff/weilna.toml
stability --corner C``, one corner per run) gave \|S22\| above 1 from between 5.8 and 8.3 GHz up to the end of
the sweep at all nine corners, and a least Edwards-Sinsky mu between 0.9953 (ss_cold_rlow) and 0.9967
(ff_rhigh), near 10 to 11.5 GHz. A high-Q reactive load on rf_out could then make the IP
oscillate. The schematic was stable at tt, with mu of at least 1.0023 from 3 to 20 GHz
(the same command with ``--schematic``).

The negative resistance comes from the cascode. M2 works as a common-gate stage whose source,
the cascode node n1, is mostly capacitive, and the extraction puts 39 fF between n1 and the
tank, where M2's interleaved source and drain columns and their straps run side by side. The
tank drives n1 through that capacitance, and M2 returns the n1 voltage to the tank as a drain
current in quadrature with it, which acts as a negative conductance that grows with the square
of frequency. The tap's MIM capacitors are lossless and the 8 nH drain coil is almost open at
11 GHz, so nothing on the output side absorbs it, and at tt rf_out shows -0.12 ohm in series
with 23.7 ohm of capacitive reactance at 11 GHz. Hand runs of the tt deck that signoff wrote,
each with one element added to the extracted netlist, show the cause. With 1 nF from n1 to
ground mu stayed above 1.0023 everywhere above 1 GHz, and without the 39 fF it stayed above
1.0022, while twice the 39 fF brought it down to 0.9885. With M1's gate held at RF ground,
so that no signal passed, \|S22\| still reached 1.0036, and with M1's source held at RF ground
it reached 1.0019, the halving that a source coil near zero also gives.

The damping now sits where the tap's shunt branch carries the current of those frequencies.
C2's reactance is 147 ohm at 2.44 GHz, where it carries about a third of the port's current,
and 32 ohm at 11 GHz, where it carries most of it. So 1 ohm under C2 damps the port a little
more than 0.5 ohm in series with it, at a quarter of the cost in S21. C2's bottom plate
reaches the vss plate under C_body and C_vcas through a met3 resistor
(``sky130_fd_pr__res_generic_m3``, 0.5 um by 20.55 um, 41 squares, 2.0 ohm at 27 C and 1.5 ohm at -40 C),
drawn as one straight strap across the gap between the two plates. The strap from C2 to the
substrate ring on the right is gone. Magic extracts the resistor as a device, and netgen
matches it. The rest of the new return path, across the vss plate, adds about 0.02 ohm, which
is left out. The resistor's length is the gap itself, so if you move C2 or the plate, change
its length in ``cells/lna_core.spice`` too. The layout script stops if the two differ.

The candidates were compared in the same hand runs of the tt deck (extracted core, ideal
resistors unless the kit's device is named):

.. list-table::
   :header-rows: 1

   * - Damping
     - Resistance at rf_out, 11 GHz (ohm)
     - S21 at 2.4 GHz (dB)
   * - none
     - -0.118
     - 11.522
   * - 0.5 ohm in series with rf_out
     - 0.382
     - 11.477
   * - 1 ohm in series with C1
     - -0.078
     - 11.431
   * - 1 ohm under C2
     - 0.442
     - 11.511
   * - 41 squares of met3 under C2
     - 0.996
     - 11.501

At ss_cold_rlow, where the metal resistor is lowest (cold, resistors low) and the excess
largest, 41 squares give mu of at least 1.0114 from 3 to 20 GHz in the same kind of run,
against 1.0067 for 15 squares of met3 in series with rf_out.

Figures before and after, from ``signoff sim signoff/weilna.toml BENCH --corner C -j 1`` on the
extracted core, replica, OTA and clamp (sp for S21 and S11, noise for NF, stability for mu):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - S21, least in band (dB)
     - tt
     - 11.218
     - 11.189
   * - S21, least in band (dB)
     - ff_hot_lowv
     - 9.459
     - 9.445
   * - S21, least in band (dB)
     - ss_hot
     - 9.528
     - 9.458
   * - S11, greatest in band (dB)
     - tt
     - -18.218
     - -18.234
   * - S11, greatest in band (dB)
     - ff_cold
     - -14.580
     - -14.582
   * - NF at 2.44 GHz (dB)
     - tt
     - 3.840
     - 3.841
   * - NF at 2.44 GHz (dB)
     - ss_hot_rlow
     - 4.978
     - 4.979
   * - mu, least from 3 to 20 GHz
     - tt
     - 0.9961
     - 1.0283
   * - mu, least from 3 to 20 GHz
     - ss_cold_rlow
     - 0.9953
     - 1.0128
   * - mu, least from 3 to 20 GHz
     - ff_cold
     - 0.9958
     - 1.0164
   * - mu, least from 3 to 20 GHz
     - ss_cold
     - 0.9958
     - 1.0307
   * - mu, least from 3 to 20 GHz
     - ff_rhigh
     - 0.9967
     - 1.0453
   * - mu, least from 3 to 20 GHz
     - ss_hot_rlow
     - 0.9962
     - 1.0203

At ss_hot, ff_hot and ff_hot_lowv the least mu from 3 to 20 GHz is now 1.0465, 1.0248 and
1.0250. The fix costs at most 0.07 dB of S21 (ss_hot, where the resistor is hot and high) and
0.014 dB at the worst corner, and under 0.001 dB of NF. The core's own sign-off (``signoff run
signoff/lna_core.toml``) passes DRC with Magic and KLayout and LVS, and its S21 row moved from
9.528 dB to 9.457 dB at ss_hot.

The least mu over the whole sweep, the figure of row ``stability_mu``, now lies at 10 MHz at
every corner, between 1 + 5.5e-7 (ff_cold, ss_cold_rlow) and 1 + 1.1e-6 (ss_hot). There both
ports are nearly open through C_dc and the tap, and the IP is almost passive, so mu tends to 1
from above and no damping lifts it by much. This margin is far below what a record of eight
digits resolves, so the bench writes its record with 12 digits through ``wrdata``, because
``wrs2p`` keeps seven digits whatever ``numdgt`` says. The sweep stops at 20.4 GHz, because a
decade sweep ends on its last grid point under the stop frequency, 19.95 GHz for 20 GHz.

Body and threshold under mismatch at the far corners
----------------------------------------------------
Twenty samples at ff, 27 C, 1.2 V with resistors high put the body-source peak from power-on
at 0.373 to 0.463 V (sigma 21 mV), above the 0.45 V limit in one sample, and twenty at ff,
85 C, 1.14 V with resistors low settled the body at 0.126 to 0.252 V, six samples above the
loop window's 0.22 V top. The peak follows the clamp threshold V_T while the replica is off,
and V_T's spread was mostly the draw of the two-unit pbias diode that every pbias copy
shares. The body's spread had three parts of similar size: the six-finger gate-bias diode,
the replica, and the set current, whose error the body had to make up because the gate-bias
diode was fed from pbias, a different diode.

Each attempt below was run with ``signoff sim signoff/weilna.toml startup --corner C`` and its
20 samples (signoff's seeds), core, replica, OTA and clamp extracted, bias block schematic:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Peak at ff_rhigh
     - Body at ff_hot_lowv
     - Body at ss_cold
     - Power at tt
   * - as built
     - 0.373 to 0.463 V, sigma 21 mV
     - 0.126 to 0.252 V
     - 0.076 to 0.192 V
     - 1.025 mW
   * - 1: pbias diode six units a side; gate-bias diode fed from the set-point diode by 20
       units, eight fingers at 6.25 uA; set-point diode four units a side
     - 0.373 to 0.433 V, sigma 12.5 mV
     - 0.129 to 0.180 V, sigma 15.5 mV, mean 0.154 V
     - not run
     - not run
   * - 2: 19 feed units, 5.9 uA a finger, to centre the body between the cold and hot corners
     - 0.390 to 0.447 V, sigma 16.5 mV
     - 0.147 to 0.218 V, sigma 16.4 mV, mean 0.176 V
     - 0.095 to 0.152 V, sigma 14.2 mV
     - 1.064 mW
   * - 3: clamp resistor 3% shorter, 31.3 um
     - 0.379 to 0.436 V, sigma 16.2 mV, mean 0.403 V
     - as 2
     - as 2
     - as 2

The step from 20 to 19 feed units changed no device that sets V_T, yet the peak's samples
moved: one draw fewer in the netlist hands each later device a different draw, so 20 samples
show the sigma only to about 16%. The margins are therefore given in sigma. After attempt 3
the peak at ff_rhigh lies 2.9 sigma under 0.45 V, the least V_T at ss_cold_rlow (nominal
0.267 V, sigma 15.2 mV, least sample 0.236 V, ``signoff sim ... clamp_dc``) 3.1 sigma above
0.22 V, and the settled body at ff_hot_lowv 2.7 sigma under the window's top and at ss_cold
2.6 sigma above its floor. The body's sigma of about 16 mV is now set by the gate-bias diode's
eight fingers and the replica's nine: each must keep M1's finger, so a smaller sigma costs
current at M1's density, about 6 uA for each finger added. The set-point diode's four units
a side took the core current's sigma at ss_cold from 41.4 to 33.2 uA (6.4% to 5.1%), and at tt
it is 28.0 uA (4.2%, 5.2% in the last record before). The extra diode and feed current adds
39 uW at tt.

The other rows moved little. From ``signoff sim signoff/weilna.toml BENCH --corner C -j 1``
after attempt 3, against the figures before it: S21 in the band 11.24 dB at tt (11.22) and
9.51 dB at ff_hot_lowv (9.45), S11 -18.2 dB at tt (-18.2), NF 3.82 dB at tt (3.84) and
4.95 dB at ss_hot_rlow (4.98), and mu at least 1 + 1e-6 at tt. The lower body at the hot
corners gives back a little gain.

Two-tone products read while the bias drifts
--------------------------------------------
The first transistor two-tone runs at tt read the tones and products over 200 ns from 20 ns
after the start. At -30 dBm a tone they put the intercept at -8.44 dBm; the same run read
from 220, 420, 620 and 820 ns gave -7.88, -7.75, -7.76 and -7.79 dBm. The tones shift the
bias by rectification, and the body loop and the gate filter take about 400 ns to follow, so
the early window mixed the products of two operating points. ``make two-tone`` now runs each
level for 620 ns and reads from 420 ns on, where the figure has settled within 0.05 dB.

Reference switch that leaked or took the headroom
-------------------------------------------------
The first power-down switches opened the reference input with a series lvt pfet between the
``iref`` pin and the reference diode, gated by pd, and pulled the diode's node to vss asleep.
At 20/0.35 um it left 0.39 V of headroom to the reference source at ss, -40 C, 1.14 V, but
asleep at ff, 85 C it leaked 2.4 uA from the pin, held at vdd, into the grounded diode node,
against a limit of 1 uA for the whole IP. At 40/1 um the leak fell to 39 nA and the headroom
at ss_cold to 0.32 V, 20 mV from its limit. The reference mirror now opens at its return
instead: the diode and its copies share an nfet footer (10/0.15 um, gate on the inverted pd)
that drops 5 mV awake, so no copy's ratio moves, and the pin goes to vdd through a small pfet
asleep. The headroom at ss_cold is 0.43 V, as with no switch, and the sleep current at ff_hot
without a tone fell from 0.159 to 0.119 uA (``signoff sim signoff/weilna.toml powerdown``,
schematic bias block, the rest extracted).

Sleep current read across the pd edge
-------------------------------------
The first reading of the sleep current from power-on averaged up to the sample where pd
crossed one half. That sample already carried the waking current, and the interpolation to it
added 0.24 uA at tt. Every window and wake now starts or ends at the last sample that still
lies within 5% of the old state.

Rectified current of a tone asleep
----------------------------------
With pd high and -10 dBm at 2.44 GHz on ``rf_in``, the sleep current at ff, 85 C, 1.26 V is
0.985 uA, of which 0.866 uA flows through the tank coil. M1 is off, so nothing damps the
input and the gate swings about twice the source voltage. On each peak M1 pulls the node
between M1 and M2 towards vss, and the lvt cascode, whose gate is held at vss, then conducts
its leakage near Vgs = 0. Nothing in the bias block can hold the cascode's gate lower, so -10
dBm is the largest input that the datasheet allows while asleep, with 1.5% of margin at ff_hot.

The power-down switches cost no active row. From ``signoff sim signoff/weilna.toml BENCH
--corner C -j 1`` before and after they went in (core, replica, OTA and clamp extracted, bias
block schematic): S21 in the band 11.243 to 11.239 dB at tt and 9.515 to 9.511 dB at
ff_hot_lowv, NF 3.822 to 3.823 dB at tt and 4.947 to 4.950 dB at ss_hot_rlow, and the core
current 678.3 to 678.0 uA at tt, 652.9 to 652.4 uA at ss_cold and 730.8 to 730.6 uA at
ff_cold. Settling from power-on grew from 4.44 to 4.50 us at ss_cold; the cause was not
traced.

Bias block drawn
----------------
Once the bias block was drawn, its resistors of 0.35 um came out 11 to 16% above the
schematic's. LVS matches the schematic's ``sky130_fd_pr__res_high_po`` of w 0.35 against the
extraction's ``sky130_fd_pr__res_high_po_0p35``, whose model has its own sheet and head
resistance. An ngspice operating point at tt gives 36.9 kohm for the schematic's choke and
42.3 kohm for its two drawn segments, 78.9 and 91.7 kohm for the cascode resistor, and 20.3 and
22.6 kohm for the filter resistor. The set and sense resistors (1 um, generic model on both
sides) each went from 24.5 to 25.6 kohm through the heads of their four segments, alike, so
their ratio holds. The higher cascode resistor raises vcas by 5 to 7 mV, and the body settles
4 to 9 mV lower. The choke, at 42 kohm, loads the gate less. The schematic keeps its values,
and the extraction is what every row simulates.

Magic's latch-up rule asked for a p-tap within reach of the NMOS row between the resistor
banks and the n-well, so a tap strip runs under the vss track there.

The drawing stays inside the layout budget (at most 0.2 dB of NF and of S21, 2% of core
current). From ``signoff sim signoff/weilna.toml BENCH --corner C`` (sp, noise and startup)
with the bias block as a schematic with its wire loads, then drawn and extracted with the
wire loads gone. The rest is extracted in both:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21, least in band (dB)
     - NF at 2.44 GHz (dB)
     - Core current (uA)
     - Settling (us)
     - Settled body (V)
   * - tt
     - 11.239 to 11.338
     - 3.823 to 3.802
     - 678.0 to 677.0
     - 3.50 to 3.50
     - 0.133 to 0.128
   * - ss_cold
     - 11.901 to 11.995
     - 2.861 to 2.843
     - 652.4 to 651.5
     - 4.50 to 4.55
     - 0.114 to 0.109
   * - ss_hot_rlow
     - 10.226 to 10.297
     - 4.950 to 4.931
     - 665.5 to 664.2
     - 3.29 to 3.24
     - 0.138 to 0.135
   * - ff_hot_lowv
     - 9.511 to 9.600
     - 4.756 to 4.729
     - 706.6 to 704.5
     - 2.99 to 2.91
     - 0.173 to 0.165

NF and S21 improved a little at every corner, and the core current moved by 0.3% at most.
The settled body under 20 mismatch samples went from 0.112 to 0.174 V to 0.096 to 0.151 V at
tt, and from 0.147 to 0.218 V to 0.130 to 0.191 V at ff_hot_lowv, inside the 0.08 to 0.22 V
window. The 20 samples also put the core current's sigma at tt at 35.5 uA, up from 28.0 uA.
The extracted netlist hands every device other draws, so the startup bench was run again with
60 samples at tt (``signoff sim ... startup --corner tt --samples 60``), once with the bias block
as a schematic and once drawn, with the wire loads gone in both. The sigma came out at 31.2
and 34.1 uA, and the body's at 16.0 mV in both. The two sigmas differ by about the spread that
60 samples give, so no added mismatch from the drawing was resolved.

Gate feed over the core
-----------------------
The first drawing of the macro took the gate feed (vg, from the choke's head in the bias block
to the core's gate bus) up on a 1.6 um met5 strap over the core's capacitors and along the
channel, about 115 um in all. The macro's extraction put 25 fF more on vg than the five blocks
alone, most of it coupled to the body capacitor's top plate, and at tt S21 fell from 11.34 to
11.02 dB and S11 rose from -20.2 to -15.4 dB. vg is M1's gate, so every femtofarad there adds
to its gate capacitance and detunes the input. The feed now leaves C_dc's top plate on a 0.6 um
met4 strap, runs up the core's left edge, clear of the vdd ring and of the core's plates, and
along the channel into the choke. It adds 11 fF to vg, and S21 at tt is 11.17 dB with the old
estimated resistors.

The macro stays inside its layout budget at the worst corners (at most 0.2 dB of S21 and of NF,
2% of core current and 5 degrees of loop margin). From ``signoff sim signoff/weilna.toml BENCH
--corner C`` (sp, noise, startup and loop), first with the five blocks extracted apart and
joined by ideal wires, then on the macro's extraction with the estimated resistors reckoned
again from its straps (3.1, 0.9 and 0.7 ohm) and with the gate's pull-down of the next note.
Core current, loop margin and settled body were run before that switch went in; it is off
while awake:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21, least in band (dB)
     - NF at 2.44 GHz (dB)
     - Core current (uA)
     - Loop margin (deg)
     - Settled body (V)
   * - tt
     - 11.338 to 11.066
     - 3.802 to 3.854
     - 677.0 to 676.0
     - 91.28 to 91.25
     - 0.128 to 0.128
   * - ss_cold
     - 11.995 to 11.717
     - 2.843 to 2.890
     - 651.5 to 650.4
     - 89.95 to 89.89
     - 0.109 to 0.109
   * - ss_hot_rlow
     - 10.297 to 10.122
     - 4.931 to 4.980
     - 664.2 to 663.4
     - 92.22 to 92.20
     - 0.135 to 0.135
   * - ff_hot_lowv
     - 9.600 to 9.408
     - 4.729 to 4.786
     - 704.5 to 703.6
     - 93.51 to 93.50
     - 0.165 to 0.165

In that table, at the worst corner for S21 (ff_hot_lowv) the macro costs 0.19 dB, and at
the worst for NF (ss_hot_rlow) 0.05 dB. At tt and ss_cold S21 falls by 0.27 dB. Of that, the
macro's wiring capacitance, mostly the 11 fF on vg, takes 0.17 dB, the 0.4 ohm added to the
estimated resistors 0.08 dB (the sp bench at tt with the old estimates gave 11.17 dB), and the
gate's pull-down 0.03 dB. The core
current moves by 0.2% at most. The settled body under 20 mismatch samples at ff_hot_lowv lies
from 0.134 to 0.206 V on the macro (0.130 to 0.191 V before); the flat netlist again hands the
devices other draws.

Leaf benches beside the macro
-----------------------------
With only the macro listed in ``signoff/weilna.toml``, the clamp's DC, start-up and block-loop
benches, which place ``lna_clamp`` alone, would have simulated its schematic, whose threshold
sits 3% below the drawn one. The configuration lists the macro and the five leaves, each with
its layout. A ``signoff sim`` of the sp bench at tt then held one cell in its netlist, the
macro's flat extraction with 365 devices, and the clamp's DC bench held only ``lna_clamp``'s
own extraction, whose knee (8.1427 mV at tt) equals the figure of the run with the leaves
alone. The datasheet reads each row's source from the netlist of its run, so a row that fell
back to a schematic would say so.

Sleep current under a tone on the macro
---------------------------------------
On the macro's extraction the sleep current with -10 dBm at 2.44 GHz on ``rf_in`` reached
1.006 uA at ff, 85 C, 1.26 V, against 1 uA. With the five blocks extracted apart it had been
0.923 uA, and with no extraction at all it is 0.41 uA, so the wiring around the input sets
most of it. Three attempts, each from ``signoff sim signoff/weilna.toml powerdown --corner
ff_hot``: the estimated resistors of the blocks alone gave 1.005 uA, and a gate feed strap of
half the width 1.008 uA, so neither the straps' resistance nor the feed's width was the cause.
A pull-down on the gate itself, a 1/0.15 um nfet from vg to vss driven by pd beside the choke's
head, loads the input while M1 is off and takes the sleep current to 0.722 uA. Awake it is
off and adds its drain to the gate, which costs 0.03 dB of S21 at tt. After the retune of the next
note, the whole run gives 0.68 uA at ff_hot and 0.82 uA at ff, 85 C, 1.14 V, the worst corner.

Tank and input tuned for the macro
----------------------------------
The whole run on the macro put the least S21 at ss, 85 C, 1.14 V with resistors and capacitors
high at 9.34 dB, against 9.61 dB with the five blocks extracted apart, 0.27 dB over the layout
budget. The macro's wiring adds about 5 fF to the tank and output nodes and 11 fF to the gate,
which pull both resonances low, and the high-capacitance corner sits lowest in the band. Lg went
from 9.9 to 9.7 nH, which gained 0.04 dB there, and the tank and source straps were widened to
6 um outside the core, which took 0.06 ohm off the tank (``signoff sim ... sp --corner C``).
Ld then set the balance between the high- and low-capacitance corners: at 8.0 nH ss_hot gave
9.38 dB and ff_hot_lowv 9.48 dB, at 7.95 nH 9.44 and 9.39 dB, and at 7.97 nH, now used, 9.42 and
9.43 dB. The least S21 over the corners moves from 9.60 to 9.42 dB, inside the 0.2 dB budget. Both
coils keep Q = 10, so their series resistors scale with them.

Half-power gain short of its row
--------------------------------
The first half-power mode switched off two of the four set units and doubled the set and sense
resistors, so that the loop held the core at half its current with v_set at 0.25 V, and took
the full-power units of the PMOS bias diode, the OTA tail and the clamp out of the fixed share.
On the macro's extraction at tt (``signoff sim signoff/weilna.toml sp --corner tt --at lp=1``
and the same for ``startup``) it drew 0.5439 mW with 343.3 uA in the core, and S21 was
5.86 dB, 0.14 dB under the half-power row, while NF (5.90 dB) and S11 (-15.4 dB) held. Over
the band S21 gains about 0.073 dB for each percent of core current, so the 6.03 dB that a
halved reference gives on the same extraction comes from its core current of 364 uA. There the
OTA's offset counts twice against the halved set point, and the gate feed, the replica and the
set and sense copies also halve. The power row leaves no room for that current as long as the
fixed share stays.

The gate-bias feed was the largest share left: at half power it still carried 23.75 uA, a
quarter of the overhead. Nine of its nineteen units now switch off with ``lp``, and four of the
gate diode's eight fingers with them, so the diode keeps M1's current density on a quarter of
the full feed and the body stays where it was (0.115 V at tt, schematic). That saved 11 uA
(0.5313 mW at tt, schematic). The second sense segment was then shortened from 76 to 70.8 um,
so that the half-power core runs at 0.52 of full instead of 0.51: 355.1 uA and 0.5466 mW at tt
on the schematic. The whole run on the extracted macro (``signoff run signoff/weilna.toml``)
gives 353.95 uA, 0.545 mW and S21 6.12 dB at tt, with NF 5.78 dB and S11 -15.6 dB.

Full-power gates held high after power-on
-----------------------------------------
With the first half-power switches, a power-on with ``lp`` low at ss, -40 C, 1.14 V drove the
core to 8.4 mA for about a microsecond and the body-source junction to 0.71 V, and the core
took longer than 30 us to settle, where the circuit without the switches gave 0.336 V and
4.3 us. The bench's reference source lifts ``iref`` above the ramping supply for the first
half microsecond, and the transmission gate from ``iref`` to the full-power units' gates,
minimum regular-Vt devices, conducts only weakly at 0.7 V on a 1.14 V supply when cold. The
gates stayed 0.1 V above ``iref`` for microseconds, so the full-power set and bias units ran
far above their share: the set point rose to 0.68 V and the clamp's threshold with the PMOS
bias. Shorting the gates to ``iref`` in a trial restored 0.336 V, while bypassing the set,
sense and threshold switches did not. The four transmission gates now use 4 um lvt devices
(L 0.35 um for the PMOS), which follow within nanoseconds; the power-on figures at every
corner return to those of the circuit without the switches (ss_cold 651.65 uA, 0.336 V).
