.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (every block extracted).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst (where)
     - Source
   * - S21, least over 2.400 to 2.4835 GHz
     - at least 8 dB
     - 11.34 dB
     - 9.6 dB (ff_hot_lowv)
     - extraction
   * - S11, greatest over 2.400 to 2.4835 GHz
     - at most -8 dB
     - -20.17 dB
     - -15.79 dB (ff_cold)
     - extraction
   * - Noise figure at 2.44 GHz, from .noise
     - at most 5.5 dB
     - 3.802 dB
     - 4.931 dB (ss_hot_rlow)
     - extraction
   * - Body-source bias of the input device, greatest from power-on to steady state
     - at most 0.45 V
     - 0.3409 V
     - 0.4029 V (ff_rhigh)
     - extraction
   * - Total supply power, reference current included, settled
     - at most 1.1 mW
     - 1.063 mW
     - 1.063 mW (tt)
     - extraction
   * - Time from power-on at zero until the core current stays within 2% of its final value
     - at most 20 us
     - 3.498 us
     - 4.555 us (ss_cold)
     - extraction
   * - Phase margin of the body-bias loop
     - at least 50 deg
     - 91.28 deg
     - 89.95 deg (ss_cold)
     - extraction
   * - Phase margin of the body clamp's loop while it conducts
     - at least 50 deg
     - 66.12 deg
     - 63.95 deg (ss_hot_rlow)
     - extraction
   * - Transducer gain of a -40 dBm tone at 2.44 GHz in transient, whole circuit
     - at least 8 dB
     - 11.46 dB
     - 11.46 dB (tt)
     - extraction
   * - Transducer gain of a -40 dBm tone at 2.44 GHz in transient, whole circuit, every corner
     - at least 8 dB
     - 11.46 dB
     - 9.757 dB (ff_hot_lowv)
     - extraction
   * - Input third-order intercept at 2.44 GHz, from the model
     - at least -20 dBm
     - -7.664 dBm
     - -8.418 dBm (ss_hot)
     - model fitted to the extraction
   * - Greatest S21 difference across the band between the model and the transistors
     - at most 1 dB
     - 0.1306 dB
     - 0.1494 dB (ss_cold_rlow)
     - model fitted to the extraction
   * - Settled body voltage inside the loop window, so that the gate diode tracks M1
     - at least 0.08, at most 0.22 V
     - 0.128 V
     - 0.1092 V (ss_cold)
     - extraction
   * - Settled body voltage inside the loop window, 20 mismatch samples at the typical corner
     - at least 0.08, at most 0.22 V
     - 
     - 0.09588 V (tt sample 16)
     - extraction, 20 samples
   * - Cascode bias below the supply, settled
     - at least 0.15 V
     - 0.3451 V
     - 0.2076 V (ss_cold)
     - extraction
   * - Clamp sinks 10 uA, twice the OTA's full output, within this much above its threshold
     - at most 20 mV
     - 8.143 mV
     - 15.71 mV (ss_cold_rlow)
     - extraction
   * - Clamp current with the body at 0.22 V, the top of the loop window
     - at most 0.2 uA
     - 1.266e-05 uA
     - 0.001062 uA (ff_hot_lowv)
     - extraction
   * - Clamp threshold above the top of the loop window, 20 mismatch samples at ss, -40 C, 1.14 V, resistors low
     - at least 0.22 V
     - 
     - 0.2358 V (ss_cold_rlow sample 15)
     - extraction, 20 samples
   * - Body-source bias from power-on to steady state, 20 mismatch samples at ff, 27 C, 1.2 V, resistors high
     - at most 0.45 V
     - 
     - 0.4241 V (ff_rhigh sample 20)
     - extraction, 20 samples
   * - Settled body voltage inside the loop window, 20 mismatch samples at ff, 85 C, 1.14 V, resistors low
     - at least 0.08, at most 0.22 V
     - 
     - 0.1912 V (ff_hot_lowv sample 15)
     - extraction, 20 samples
   * - Edwards-Sinsky stability factor, least from 10 MHz to 20 GHz with 50 ohm ports
     - at least 1
     - 1 
     - 1  (ff_cold)
     - extraction
   * - Supply current asleep, settled, reference source connected, -10 dBm at 2.44 GHz on rf_in
     - at most 1 uA
     - 0.02897 uA
     - 0.9228 uA (ff_hot)
     - extraction
   * - Time from pd falling until the core current stays within 2% of its final value, worst of two wakes
     - at most 5 us
     - 2.869 us
     - 3.8 us (ss_cold)
     - extraction
   * - Core current after a wake against the same run's current before it slept
     - at least -2, at most 2 %
     - -1.429e-06 %
     - -1.952e-06 % (ff_cold)
     - extraction
   * - Settled body voltage after a wake, inside the loop window
     - at least 0.08, at most 0.22 V
     - 0.128 V
     - 0.1092 V (ss_cold)
     - extraction
   * - Body-source bias of the input device from the first pd edge on, the -10 dBm tone asleep included
     - at most 0.45 V
     - 0.3398 V
     - 0.4018 V (ff_rhigh)
     - extraction
   * - Supply minus the reference pin's voltage, settled after power-on, for the reference source's compliance
     - at least 0.3 V
     - 0.5453 V
     - 0.4286 V (ss_cold)
     - extraction
   * - Supply minus the reference pin's voltage, settled after a wake, before the next sleep
     - at least 0.3 V
     - 0.5455 V
     - 0.4287 V (ss_cold)
     - extraction

Stretch rows, printed and gating nothing:

.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (every block extracted).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst (where)
     - Source
   * - Core current at the typical corner
     - uA
     - 677 uA
     - 677 uA (tt)
     - extraction
   * - Core current, least over the corners
     - at least 0 uA
     - 677 uA
     - 651.5 uA (ss_cold)
     - extraction
   * - Core current, greatest over the corners
     - at most 10000 uA
     - 677 uA
     - 729.9 uA (ff_cold)
     - extraction
   * - Core current, least over 20 mismatch samples at the typical corner
     - at least 0 uA
     - 
     - 590.7 uA (tt sample 16)
     - extraction, 20 samples
   * - Core current, greatest over 20 mismatch samples at the typical corner
     - at most 10000 uA
     - 
     - 754.1 uA (tt sample 17)
     - extraction, 20 samples
   * - Noise figure at 2.44 GHz, typical
     - at most 4.5 dB
     - 3.802 dB
     - 3.802 dB (tt)
     - extraction
   * - S21 across the band, typical
     - at least 10.5 dB
     - 11.34 dB
     - 11.34 dB (tt)
     - extraction
   * - Core current, least over 20 mismatch samples at ss_cold and at ff_hot
     - at least 0 uA
     - 
     - 550 uA (ss_cold sample 16)
     - extraction, 20 samples
   * - Core current, greatest over 20 mismatch samples at ss_cold and at ff_hot
     - at most 10000 uA
     - 
     - 772.9 uA (ff_hot sample 17)
     - extraction, 20 samples
