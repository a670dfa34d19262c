Design review
=============

The plan was reviewed before design, again against the specification, and four times more:
after the first whole circuit, before the layout and model were built, once the specification
was built, and before the power-down pin was built. The table keeps each
fault that held, its severity, what was done, and the row, test or run that covers it. Rows
named here are rows of ``signoff/weilna.toml`` or of the locked limits it includes, judged at
the five locked corners and four crossings with the core, replica, OTA and clamp extracted.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A passive pfet_01v8_lvt follower clamp needs its gate below ground, and conducts
       inside the loop window at ff_hot.
     - blocks the design
     - Active clamp: a PMOS-input comparator senses body against V_T and drives an
       nfet_01v8 sink (``lna_clamp``).
     - rows ``body_bias`` and ``clamp_phase_margin``; bench ``clamp_dc`` with rows
       ``clamp_knee`` and ``clamp_window_leak`` at every corner
   * - 2
     - V_T of 0.38 V puts the knee 3 mV under 0.45 V at res high and 85 C.
     - misses a row
     - V_T = 2.5 uA x 129 kohm, 0.33 V at tt; the clamp sinks 10 uA within 20 mV of it.
     - ``clamp_knee``; startup prints ``junction_na``
   * - 3
     - At 380 uA S21 misses 8 dB at ss_hot and ff_hot.
     - misses a row
     - Core current 680 uA at tt (set 640 uA), 72-finger input device, 6 pF on vcas.
     - ``s21_band``, ``rf_gain``, ``nf_2g44`` at every corner
   * - 4
     - A one-finger gate-bias diode does not track the multi-finger input device.
     - margin risk
     - The diode is two one-finger devices of M1's finger (4 um, L 0.15), cascoded to
       M1's Vds; the share at zero body is 51%.
     - ``body_window`` and ``body_window_mismatch`` (0.08 to 0.22 V)
   * - 5
     - vcas for 0.25 V on M1 leaves 70 to 120 mV at ss_cold.
     - margin risk
     - M2 and its replica copy are nfet_01v8_lvt; vcas is an lvt copy's Vgs plus 0.2 V.
     - ``vcas_headroom`` (at least 0.15 V) at every corner
   * - 6
     - IIP3 near -19 dBm at ff_cold and the stage leaves class A near -26 dBm.
     - margin risk
     - IIP3 is taken from compression points below -28 dBm.
     - row ``iip3`` on the model fitted at every corner; ``make compression`` recorded in
       ``runs/`` at tt and ff_cold
   * - 7
     - Replica to M1 mismatch of 4.6% for a 25 um replica.
     - margin risk
     - Replica of 9 fingers (36 um), long-channel reference mirror, OTA pair of
       32 um2 a side.
     - goals ``core_current_low_ratio`` and ``core_current_high_ratio`` over 20
       samples; sigma recorded in ``runs/core_current_mismatch.md``
   * - 8
     - At power-on the OTA drives its whole tail into body before the replica conducts.
     - blocks the design
     - The clamp runs from the same pbias as the OTA; its threshold follows the reference.
     - ``body_bias`` over four power-on orders at every corner
   * - 9
     - M1's source junction passes 11 to 16 nA at 85 C and 0.25 V.
     - margin risk
     - Body junction budget of 20 nA at the window top.
     - startup prints ``junction_na`` (18.6 nA at ff_hot)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After extraction the gate diode, still multi-finger, no longer tracks the
       extracted one-finger input device, and the loop lacks the range.
     - margin risk
     - M1, its replica, the gate-bias diode and its copies are written as one-finger
       devices from the first schematic, typed out by ``cells/fingers.py``.
     - ``body_window`` and ``body_window_mismatch`` on the extracted core and replica
   * - 2
     - A start with iref late or a fast supply edge can stay dead and still pass,
       because settling came from the reference run alone.
     - blocks the design
     - ``settle_us`` is the worst of the reference, late and fast runs, each timed
       from its later ramp and held to the reference run's current. pbias comes
       from the reference diode alone, so vcas starts without itself.
     - ``settling``; the dead-run case in ``tests/test_startup.py``
   * - 3
     - The top cell had no port for the mixer gate on the tank.
     - misses a row
     - The tank is the port ``mix_out`` of ``weilna``; every RF bench puts 100 fF on it.
     - ``s21_band``, ``rf_gain``
   * - 4
     - Noise figure taken against a source at the circuit's temperature reads low
       when hot.
     - misses a row
     - The bench's source and load are noiseless and the figure is referred to 290 K.
     - ``nf_2g44``; the 85 C attenuator case in ``tests/test_noise.py``

Review of the first whole circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The power-on plot showed the late and fast runs at full current from t = 0. It had
       been drawn before the startup bench kept its vectors across resets.
     - wrong datasheet figure
     - Every plot in ``doc/`` is drawn by ``make plots`` from the sign-off run that its
       caption names, and CI runs that target after sign-off.
     - ``make plots`` in CI
   * - 11
     - The loop and clamp-loop benches retyped the top netlist, so a drawn block's wire
       loads stayed in them, and the OTA row would have judged another circuit.
     - misses a row
     - The top netlist defines the circuit once as ``weilna_probed``, whose ports bring out
       the OTA output and inverting input, the body net and the clamp's and core's body
       pins. ``weilna`` ties them; the loop benches place it with their probe between them.
     - ``loop_phase_margin`` and ``clamp_phase_margin``; ``tests/test_netlists.py`` fails a
       bench that places a block, a coil or a wire load of its own
   * - 12
     - A capacitance-only extraction leaves out M1's gate resistance, about 6 ohm with
       gates contacted at one end, or 0.25 dB of noise figure.
     - margin risk
     - The gates are contacted at both ends, and the resistance that the extraction leaves
       out is reckoned from the drawn geometry and placed as named resistors beside the
       coils in the top netlist.
     - ``nf_2g44`` and ``s21_band`` with those resistors in

Review of the layout and model plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The core and replica schematics held a deep n-well diode, which Magic does not
       extract on this kit, so LVS could not match.
     - blocks the design
     - The well diodes left both schematics; until a block was drawn its well
       capacitance was part of its estimated wire loads.
     - ``lvs`` of ``lna_core`` and ``lna_replica``
   * - 14
     - A clean clone has no GDS, so the layout checks would fail on missing files.
     - blocks the design
     - ``make check`` builds the layouts before sign-off; gdstk comes from PyPI with the
       rest of the environment.
     - CI on a clean clone
   * - 15
     - A patch to a drawn block's schematic reaches no row once its layout is simulated.
     - blocks a required fault
     - Circuit faults patch what the simulated netlist holds: the top netlist, the bias
       block, or a layout script that is rebuilt. The model fault feeds the gate-bias
       diode from the cascode bias in the bias block.
     - ``[[fault]]`` entries of ``signoff/weilna.toml``; ``iip3`` catches the model fault at tt,
       ss_hot and ss_hot_rlow on the extracted run
   * - 16
     - The junction current was read from a device probe inside the core, which names
       nothing in a flat, renumbered extraction and reads zero with no error.
     - hides a row's evidence
     - The startup bench reads the current through a source on the core's body pin, and
       ``weilna.startup`` fails a record without it or one that reads zero throughout.
     - ``junction_na`` of the startup bench; ``tests/test_startup.py``
   * - 17
     - The loop benches' copy of the top kept the wire loads and missed the estimated
       resistors once the core was drawn.
     - misses a row
     - As 11.
     - As 11.

Review of the specification as built
------------------------------------

The IP as built (core, replica, OTA and clamp drawn and extracted) was run beyond its
configuration, with signoff's seeds where samples are drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Twenty samples at ff_rhigh put the body-source peak from power-on at 0.373 to
       0.463 V, one sample above the specification's 0.45 V: the clamp holds the body near
       its threshold while the replica is off, and the threshold is highest there. Twenty
       samples at ff_hot_lowv settled the body at 0.126 to 0.252 V, six above the window's
       top. Lowering the threshold for the first case narrows the gap in the second.
     - misses a row
     - The pbias diode grew from two to six units a side, which narrows the threshold's
       spread; the gate-bias diode is fed from the set-point diode and has eight fingers,
       so the set current's error no longer moves the body.
     - ``body_bias_mismatch`` (20 samples at ff_rhigh) and ``body_window_mismatch_hot``
       (20 samples at ff_hot_lowv)
   * - 19
     - Twenty samples at ss_cold put the core current at 544 to 714 uA, the least 0.805 of
       the typical 676 uA, half a percent from the goal's bar.
     - margin risk
     - The set-point diode has four units a side instead of two. The replica's one-eighth
       ratio against M1 is fixed by the drawn blocks.
     - ``core_current_corner_mismatch_least`` and ``_most`` (20 samples at ss_cold and
       ff_hot) with the goals ``core_current_corner_mismatch_low_ratio`` and
       ``_high_ratio``
   * - 20
     - A sweep of the extracted IP from 10 MHz to 30 GHz gave \|S22\| above 1 from about
       6 GHz on at every corner tried, mu 0.996 near 11 GHz at tt: a high-Q reactive load
       on rf_out could make it oscillate.
     - margin risk
     - The cause was 39 fF of drawn wiring between the tank node n1 and ground, through
       which M2 shows a negative conductance at the output. A met3 resistor of 2 ohm under
       the output tap's shunt capacitor C2 damps it for 0.07 dB of S21.
     - ``stability_mu`` at every corner, from the ``stability`` bench
   * - 21
     - A two-tone run of the extracted transistors gave an intercept near -9 dBm at -30 dBm
       a tone, against the model's -7.7 dBm, with products rising about 2 dB per dB, so the
       figure read at one level moved by several dB.
     - wrong datasheet figure risk
     - ``make two-tone`` records a sweep of the transistors from -40 to -20 dBm at tt and
       ss_hot, with the window opened after the bias has settled; the datasheet says what
       the model's IIP3 means against it.
     - ``runs/two_tone_tt.csv`` and ``runs/two_tone_ss_hot.csv``
   * - 22
     - The README said the IP draws under 1 mW (it draws 1.025 mW at tt), a design note
       said a diode stayed in that had left the core, and the power-on plot cut off the
       2.3 mA peak that its caption names.
     - wrong document
     - All three corrected.
     - reading

Review of the power-down plan
-----------------------------

The plan for the power-down pin was read against the specification and run with switches of
the reviewer's own sizing before the pin was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Once the bias block is drawn, a patch to its schematic alone reaches no row, since every
       row simulates the extraction. The model fault and the power-down fault both patch that
       schematic.
     - blocks the design
     - Each fault patches the schematic and the layout script together, and the layout is
       rebuilt (``build = "make layout"``), so LVS still matches and the extraction carries
       the slip.
     - faults check of ``signoff/weilna.toml``; on the extracted bias block at tt
       (``signoff sim ... --corner tt`` on a patched copy), the gate feed on vcas puts IIP3 at
       -21.7 dBm and the body switch on pd's complement puts the woken body at 0.005 V
   * - 24
     - A body switch driven by the inverter's output passes a sleep current, wake time and
       junction row: the amplifier wakes to 442 uA instead of 677 uA in 3.5 us at tt, and a
       wake time judged against the run's own final value does not notice.
     - misses a row
     - The powerdown bench sleeps and wakes twice. The body after a wake must lie inside the
       loop window, and the current after the second wake within 2% of the current before
       the sleep.
     - ``wake_body_v`` and ``wake_current_error_pct``; the planted fault
       ``body_switch_on_wrong_phase`` is caught by ``wake_body_v`` (0.005 V at tt)
   * - 25
     - A series switch that opens the reference input takes the reference source's
       compliance: 54 mV left at ss, -40 C, 1.14 V behind a 2 um transmission gate. The ideal
       source of the benches hides it.
     - margin risk
     - The reference mirror opens at its return instead, through an nfet footer that every
       copy shares, and the pin is pulled to vdd. The powerdown bench feeds the pin from a
       source that needs about 0.1 V of headroom.
     - ``iref_headroom_v`` (startup bench) and ``iref_headroom_wake_v`` (powerdown bench)
   * - 26
     - With M1 off, the input is undamped: at ff, 27 C with resistors high, 0 dBm at rf_in
       draws 52 uA asleep and puts 0.30 V on the body-source junction, +6 dBm 391 uA and
       0.49 V.
     - margin risk
     - The datasheet gives -10 dBm as the largest input while asleep, and the powerdown bench
       sleeps with that tone on. ``make sleep-input`` records a sweep of the input level.
     - ``pd_supply_ua`` and ``wake_vbs_v``; ``runs/sleep_input_*.csv``
   * - 27
     - New core-current rows under samples cannot join the locked goals, which cannot be
       edited without failing the lock check.
     - misses a row
     - Two goals of the project's own in ``signoff/weilna.toml``.
     - goals check

Review of the plan for the macro and the half-milliwatt mode
------------------------------------------------------------

The plan for the drawn macro and the half-milliwatt mode was read against the netlists,
benches and Makefile as built, and one trial of the half-milliwatt switching was run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Switching two of the four set units off gives 0.593 mW at tt against 0.55 mW, with
       the core at 361.5 uA (0.533 of normal, since the OTA's offset is now 9% of a 0.129 V
       set point). About 50 uA of overhead does not halve, so even an exact halving of the
       rest gives 0.561 mW.
     - misses a row
     - Keep v_set near 0.25 V in the low-power mode (half the current into twice the
       resistance), take about 15 uA more out of the fixed share, and show power and S21
       together at tt before the switches are drawn.
     - not built yet: the half-milliwatt mode and its rows come after the macro
   * - 29
     - Once the wiring between the blocks lives in the macro, the OTA fault, a patch to the
       ``xota`` line of ``cells/weilna.spice``, changes no simulated netlist, and the
       faults check fails. The Makefile also built only the leaf scripts.
     - blocks the design
     - The OTA fault patches ``cells/weilna_core.spice`` and ``layout/weilna_core.py``
       together and rebuilds the layout. ``make layout`` draws the leaves and then the
       macro, whose GDS depends on theirs.
     - faults check of ``signoff/weilna.toml`` (``ota_inputs_swapped`` on the macro's
       extraction)
   * - 30
     - With only the macro listed, the benches that place ``lna_clamp`` directly would fall
       back to its schematic, whose threshold is 3% below the drawn one, while the datasheet
       still wrote "extraction" as a fixed word.
     - hides a row's evidence
     - ``signoff/weilna.toml`` lists the macro and the leaves with their layouts. signoff
       hands a whole-circuit bench the macro's flat extraction and a leaf bench that leaf's
       own. The datasheet reads each row's source from the cells netlist of its run.
     - Source column of the results table (``macro extraction``, ``lna_clamp extraction``)
   * - 31
     - A macro whose body net is split into probe pins, joined by ideal wires in the
       benches, never simulates the product's body strap. A capacitance-only extraction
       leaves the loop rows blind to its length, and RF coupled from a strap near the tank
       shows only in S21, S22 and mu.
     - hides a row's evidence
     - ``weilna_ip`` is the macro with its cuts closed by short straps, judged on its own
       extraction with the coils in the bench. The body and v_rep straps stay in the upper
       part of the macro, over 90 um from the tank and rf_out straps.
     - rows ``s21_band``, ``nf_2g44`` and ``stability_mu`` of ``signoff/weilna_ip.toml``
