.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, model, noise, powerdown, rf, sp, stability, startup).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst (where)
     - Source
   * - S21, least over 2.400 to 2.4835 GHz
     - at least 8 dB
     - 11.15 dB
     - 9.415 dB (ss_hot)
     - macro extraction
   * - S11, greatest over 2.400 to 2.4835 GHz
     - at most -8 dB
     - -18.66 dB
     - -14.97 dB (ff_cold)
     - macro extraction
   * - Noise figure at 2.44 GHz, from .noise
     - at most 5.5 dB
     - 3.842 dB
     - 4.977 dB (ss_hot_rlow)
     - macro extraction
   * - Body-source bias of the input device, greatest from power-on to steady state
     - at most 0.45 V
     - 0.341 V
     - 0.4029 V (ff_rhigh)
     - macro extraction
   * - Total supply power, reference current included, settled
     - at most 1.1 mW
     - 1.062 mW
     - 1.062 mW (tt)
     - macro extraction
   * - Time from power-on at zero until the core current stays within 2% of its final value
     - at most 20 us
     - 3.505 us
     - 4.563 us (ss_cold)
     - macro extraction
   * - Phase margin of the body-bias loop
     - at least 50 deg
     - 91.24 deg
     - 89.89 deg (ss_cold)
     - macro extraction
   * - Phase margin of the body clamp's loop while it conducts
     - at least 50 deg
     - 66.3 deg
     - 64.08 deg (ss_hot_rlow)
     - macro extraction
   * - Transducer gain of a -40 dBm tone at 2.44 GHz in transient, whole circuit
     - at least 8 dB
     - 11.27 dB
     - 11.27 dB (tt)
     - macro extraction
   * - Transducer gain of a -40 dBm tone at 2.44 GHz in transient, whole circuit, every corner
     - at least 8 dB
     - 11.27 dB
     - 9.573 dB (ff_hot_lowv)
     - macro extraction
   * - Input third-order intercept at 2.44 GHz, from the model
     - at least -20 dBm
     - -7.648 dBm
     - -8.469 dBm (ss_hot)
     - model fitted to the macro extraction
   * - Greatest S21 difference across the band between the model and the transistors
     - at most 1 dB
     - 0.1308 dB
     - 0.1515 dB (ss_cold_rlow)
     - model fitted to the macro extraction
   * - Settled body voltage inside the loop window, so that the gate diode tracks M1
     - at least 0.08, at most 0.22 V
     - 0.128 V
     - 0.1092 V (ss_cold)
     - macro extraction
   * - Settled body voltage inside the loop window, 20 mismatch samples at the typical corner
     - at least 0.08, at most 0.22 V
     - 
     - 0.09334 V (tt sample 12)
     - macro extraction, 20 samples
   * - Cascode bias below the supply, settled
     - at least 0.15 V
     - 0.3451 V
     - 0.2076 V (ss_cold)
     - macro extraction
   * - Clamp sinks 10 uA, twice the OTA's full output, within this much above its threshold
     - at most 20 mV
     - 8.143 mV
     - 15.71 mV (ss_cold_rlow)
     - lna_clamp extraction
   * - Clamp current with the body at 0.22 V, the top of the loop window
     - at most 0.2 uA
     - 1.266e-05 uA
     - 0.001062 uA (ff_hot_lowv)
     - lna_clamp extraction
   * - Clamp threshold above the top of the loop window, 20 mismatch samples at ss, -40 C, 1.14 V, resistors low
     - at least 0.22 V
     - 
     - 0.2358 V (ss_cold_rlow sample 15)
     - lna_clamp extraction, 20 samples
   * - Body-source bias from power-on to steady state, 20 mismatch samples at ff, 27 C, 1.2 V, resistors high
     - at most 0.45 V
     - 
     - 0.4236 V (ff_rhigh sample 7)
     - macro extraction, 20 samples
   * - Settled body voltage inside the loop window, 20 mismatch samples at ff, 85 C, 1.14 V, resistors low
     - at least 0.08, at most 0.22 V
     - 
     - 0.1877 V (ff_hot_lowv sample 7)
     - macro extraction, 20 samples
   * - Edwards-Sinsky stability factor, least from 10 MHz to 20 GHz with 50 ohm ports
     - at least 1
     - 1 
     - 1  (ff_cold)
     - macro extraction
   * - Edwards-Sinsky stability factor, least above 1 GHz, up to 20 GHz with 50 ohm ports
     - at least 1
     - 1.01 
     - 1.007  (ss_cold_rlow)
     - macro extraction
   * - Supply current asleep, settled, reference source connected, -10 dBm at 2.44 GHz on rf_in
     - at most 1 uA
     - 0.02124 uA
     - 0.8225 uA (ff_hot_lowv)
     - macro extraction
   * - Time from pd falling until the core current stays within 2% of its final value, worst of two wakes
     - at most 5 us
     - 2.879 us
     - 3.81 us (ss_cold)
     - macro extraction
   * - Core current after a wake against the same run's current before it slept
     - at least -2, at most 2 %
     - -1.523e-05 %
     - -1.936e-05 % (ff_cold)
     - macro extraction
   * - Settled body voltage after a wake, inside the loop window
     - at least 0.08, at most 0.22 V
     - 0.128 V
     - 0.1092 V (ss_cold)
     - macro extraction
   * - Body-source bias of the input device from the first pd edge on, the -10 dBm tone asleep included
     - at most 0.45 V
     - 0.3397 V
     - 0.4016 V (ff_rhigh)
     - macro extraction
   * - Supply minus the reference pin's voltage, settled after power-on, for the reference source's compliance
     - at least 0.3 V
     - 0.5453 V
     - 0.4286 V (ss_cold)
     - macro extraction
   * - Supply minus the reference pin's voltage, settled after a wake, before the next sleep
     - at least 0.3 V
     - 0.5455 V
     - 0.4287 V (ss_cold)
     - macro extraction

Stretch rows, printed and gating nothing:

.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, model, noise, powerdown, rf, sp, stability, startup).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst (where)
     - Source
   * - Core current at the typical corner
     - uA
     - 676.6 uA
     - 676.6 uA (tt)
     - macro extraction
   * - Core current, least over the corners
     - at least 0 uA
     - 676.6 uA
     - 651 uA (ss_cold)
     - macro extraction
   * - Core current, greatest over the corners
     - at most 10000 uA
     - 676.6 uA
     - 729.4 uA (ff_cold)
     - macro extraction
   * - Core current, least over 20 mismatch samples at the typical corner
     - at least 0 uA
     - 
     - 617.9 uA (tt sample 1)
     - macro extraction, 20 samples
   * - Core current, greatest over 20 mismatch samples at the typical corner
     - at most 10000 uA
     - 
     - 735.6 uA (tt sample 17)
     - macro extraction, 20 samples
   * - Noise figure at 2.44 GHz, typical
     - at most 4.5 dB
     - 3.842 dB
     - 3.842 dB (tt)
     - macro extraction
   * - S21 across the band, typical
     - at least 10.5 dB
     - 11.15 dB
     - 11.15 dB (tt)
     - macro extraction
   * - Core current, least over 20 mismatch samples at ss_cold and at ff_hot
     - at least 0 uA
     - 
     - 581.2 uA (ss_cold sample 1)
     - macro extraction, 20 samples
   * - Core current, greatest over 20 mismatch samples at ss_cold and at ff_hot
     - at most 10000 uA
     - 
     - 759 uA (ff_hot sample 9)
     - macro extraction, 20 samples
   * - Supply current, greatest from power-on to steady state over the four power-on orders
     - mA
     - 2.383 mA
     - 2.383 mA (tt)
     - macro extraction
   * - Supply current, greatest after either wake until the next sleep or the end
     - mA
     - 2.373 mA
     - 2.373 mA (tt)
     - macro extraction
