.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, mode, model, noise, powerdown, rf, sp, stability, startup).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst (where)
     - Source
   * - S21, least over 2.400 to 2.4835 GHz
     - at least 8 dB
     - 11.14 dB
     - 9.412 dB (ss_hot)
     - macro extraction
   * - S11, greatest over 2.400 to 2.4835 GHz
     - at most -8 dB
     - -18.66 dB
     - -14.97 dB (ff_cold)
     - macro extraction
   * - Noise figure at 2.44 GHz, from .noise
     - at most 5.5 dB
     - 3.843 dB
     - 4.979 dB (ss_hot_rlow)
     - macro extraction
   * - Body-source bias of the input device, greatest from power-on to steady state
     - at most 0.45 V
     - 0.3423 V
     - 0.4039 V (ff_rhigh)
     - macro extraction
   * - Total supply power, reference current included, settled
     - at most 1.1 mW
     - 1.062 mW
     - 1.062 mW (tt)
     - macro extraction
   * - Time from power-on at zero until the core current stays within 2% of its final value
     - at most 20 us
     - 3.503 us
     - 4.55 us (ss_cold)
     - macro extraction
   * - Phase margin of the body-bias loop
     - at least 50 deg
     - 91.16 deg
     - 89.82 deg (ss_cold)
     - macro extraction
   * - Phase margin of the body clamp's loop while it conducts
     - at least 50 deg
     - 66.15 deg
     - 63.93 deg (ss_hot_rlow)
     - macro extraction
   * - Transducer gain of a -40 dBm tone at 2.44 GHz in transient, whole circuit
     - at least 8 dB
     - 11.27 dB
     - 11.27 dB (tt)
     - macro extraction
   * - Transducer gain of a -40 dBm tone at 2.44 GHz in transient, whole circuit, every corner
     - at least 8 dB
     - 11.27 dB
     - 9.564 dB (ff_hot_lowv)
     - macro extraction
   * - Input third-order intercept at 2.44 GHz, from the model
     - at least -20 dBm
     - -7.646 dBm
     - -8.474 dBm (ss_hot)
     - model fitted to the macro extraction
   * - Greatest S21 difference across the band between the model and the transistors
     - at most 1 dB
     - 0.1308 dB
     - 0.1515 dB (ss_cold_rlow)
     - model fitted to the macro extraction
   * - Settled body voltage inside the loop window, so that the gate diode tracks M1
     - at least 0.08, at most 0.22 V
     - 0.1279 V
     - 0.1091 V (ss_cold)
     - macro extraction
   * - Settled body voltage inside the loop window, 20 mismatch samples at the typical corner
     - at least 0.08, at most 0.22 V
     - 
     - 0.1066 V (tt sample 11)
     - macro extraction, 20 samples
   * - Cascode bias below the supply, settled
     - at least 0.15 V
     - 0.3451 V
     - 0.2076 V (ss_cold)
     - macro extraction
   * - Clamp sinks 10 uA, twice the OTA's full output, within this much above its threshold
     - at most 20 mV
     - 8.098 mV
     - 15.68 mV (ss_cold_rlow)
     - lna_clamp extraction
   * - Clamp current with the body at 0.22 V, the top of the loop window
     - at most 0.2 uA
     - 1.257e-05 uA
     - 0.001039 uA (ff_hot_lowv)
     - lna_clamp extraction
   * - Clamp threshold above the top of the loop window, 20 mismatch samples at ss, -40 C, 1.14 V, resistors low
     - at least 0.22 V
     - 
     - 0.2422 V (ss_cold_rlow sample 15)
     - lna_clamp extraction, 20 samples
   * - Body-source bias from power-on to steady state, 20 mismatch samples at ff, 27 C, 1.2 V, resistors high
     - at most 0.45 V
     - 
     - 0.4386 V (ff_rhigh sample 20)
     - macro extraction, 20 samples
   * - Settled body voltage inside the loop window, 20 mismatch samples at ff, 85 C, 1.14 V, resistors low
     - at least 0.08, at most 0.22 V
     - 
     - 0.1897 V (ff_hot_lowv sample 8)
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
     - 0.01875 uA
     - 0.8201 uA (ff_hot_lowv)
     - macro extraction
   * - Time from pd falling until the core current stays within 2% of its final value, worst of two wakes
     - at most 5 us
     - 2.881 us
     - 3.815 us (ss_cold)
     - macro extraction
   * - Core current after a wake against the same run's current before it slept
     - at least -2, at most 2 %
     - -1.68e-05 %
     - -1.802e-05 % (ss_cold)
     - macro extraction
   * - Settled body voltage after a wake, inside the loop window
     - at least 0.08, at most 0.22 V
     - 0.1278 V
     - 0.1091 V (ss_cold)
     - macro extraction
   * - Body-source bias of the input device from the first pd edge on, the -10 dBm tone asleep included
     - at most 0.45 V
     - 0.3412 V
     - 0.4027 V (ff_rhigh)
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
   * - Total supply power in the half-power mode, reference current included, settled
     - at most 0.55 mW
     - 0.545 mW
     - 0.545 mW (tt lp=1)
     - macro extraction
   * - S21 in the half-power mode, least over 2.400 to 2.4835 GHz
     - at least 6 dB
     - 6.12 dB
     - 6.12 dB (tt lp=1)
     - macro extraction
   * - S11 in the half-power mode, greatest over 2.400 to 2.4835 GHz
     - at most -8 dB
     - -15.62 dB
     - -15.62 dB (tt lp=1)
     - macro extraction
   * - Noise figure in the half-power mode at 2.44 GHz, from .noise
     - at most 6.5 dB
     - 5.776 dB
     - 5.776 dB (tt lp=1)
     - macro extraction
   * - Body-source bias in the half-power mode, greatest from power-on to steady state
     - at most 0.45 V
     - 0.3363 V
     - 0.3921 V (ff_rhigh lp=1)
     - macro extraction
   * - Settled body voltage in the half-power mode, inside the loop window
     - at least 0.08, at most 0.22 V
     - 0.1195 V
     - 0.1015 V (ss_cold lp=1)
     - macro extraction
   * - Time from power-on in the half-power mode until the core current stays within 2% of its final value
     - at most 20 us
     - 3.663 us
     - 4.874 us (ss_cold lp=1)
     - macro extraction
   * - Phase margin of the body-bias loop in the half-power mode
     - at least 50 deg
     - 90.63 deg
     - 89.45 deg (ss_cold lp=1)
     - macro extraction
   * - Phase margin of the body clamp's loop in the half-power mode, while it conducts
     - at least 50 deg
     - 65.18 deg
     - 63.36 deg (ss_hot_rlow lp=1)
     - macro extraction
   * - Clamp in the half-power mode sinks 5 uA, twice the OTA's full output there, within this much above its threshold
     - at most 20 mV
     - 3.027 mV
     - 10.09 mV (ss_cold_rlow lp=1)
     - lna_clamp extraction
   * - Clamp current in the half-power mode with the body at 0.22 V, the top of the loop window
     - at most 0.2 uA
     - 1.205e-05 uA
     - 0.0009224 uA (ff_hot_lowv lp=1)
     - lna_clamp extraction
   * - Edwards-Sinsky stability factor in the half-power mode, least from 10 MHz to 20 GHz with 50 ohm ports
     - at least 1
     - 1 
     - 1  (ff_cold lp=1)
     - macro extraction
   * - Time from each change of lp while awake, and from each wake in either mode, until the core current stays within 2% of its final value
     - at most 5 us
     - 3.05 us
     - 4.103 us (ss_cold)
     - macro extraction
   * - Settled core current after each mode change or wake against the same run's first current in that mode
     - at least -2, at most 2 %
     - -0.005076 %
     - -0.03644 % (ff_rhigh)
     - macro extraction
   * - Body-source bias of the input device through the mode bench, power-on and every change included
     - at most 0.45 V
     - 0.3409 V
     - 0.4028 V (ff_rhigh)
     - macro extraction
   * - Greatest S21 difference across the band between the model and the transistors in the half-power mode
     - at most 1 dB
     - 0.1391 dB
     - 0.1496 dB (ss_cold_rlow lp=1)
     - model fitted to the macro extraction

Stretch rows, printed and gating nothing:

.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, mode, model, noise, powerdown, rf, sp, stability, startup).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst (where)
     - Source
   * - Core current at the typical corner
     - uA
     - 676.2 uA
     - 676.2 uA (tt)
     - macro extraction
   * - Core current, least over the corners
     - at least 0 uA
     - 676.2 uA
     - 650.7 uA (ss_cold)
     - macro extraction
   * - Core current, greatest over the corners
     - at most 10000 uA
     - 676.2 uA
     - 729.1 uA (ff_cold)
     - macro extraction
   * - Core current, least over 20 mismatch samples at the typical corner
     - at least 0 uA
     - 
     - 645 uA (tt sample 9)
     - macro extraction, 20 samples
   * - Core current, greatest over 20 mismatch samples at the typical corner
     - at most 10000 uA
     - 
     - 727.4 uA (tt sample 13)
     - macro extraction, 20 samples
   * - Noise figure at 2.44 GHz, typical
     - at most 4.5 dB
     - 3.843 dB
     - 3.843 dB (tt)
     - macro extraction
   * - S21 across the band, typical
     - at least 10.5 dB
     - 11.14 dB
     - 11.14 dB (tt)
     - macro extraction
   * - Core current, least over 20 mismatch samples at ss_cold and at ff_hot
     - at least 0 uA
     - 
     - 613.1 uA (ss_cold sample 9)
     - macro extraction, 20 samples
   * - Core current, greatest over 20 mismatch samples at ss_cold and at ff_hot
     - at most 10000 uA
     - 
     - 749.9 uA (ff_hot sample 13)
     - macro extraction, 20 samples
   * - Supply current, greatest from power-on to steady state over the four power-on orders
     - mA
     - 2.383 mA
     - 2.383 mA (tt)
     - macro extraction
   * - Supply current, greatest after either wake until the next sleep or the end
     - mA
     - 2.374 mA
     - 2.374 mA (tt)
     - macro extraction
   * - S21 in the half-power mode, least over the band, at the normal mode's worst corners
     - dB
     - 
     - 3.68 dB (ss_hot lp=1)
     - macro extraction
   * - S11 in the half-power mode, greatest over the band, at the normal mode's worst corner
     - dB
     - 
     - -15.57 dB (ff_cold lp=1)
     - macro extraction
   * - Noise figure in the half-power mode at 2.44 GHz, at the normal mode's worst corners
     - dB
     - 
     - 7.455 dB (ss_hot lp=1)
     - macro extraction
   * - Core current in the half-power mode at the typical corner
     - uA
     - 353.9 uA
     - 353.9 uA (tt lp=1)
     - macro extraction
   * - Core current in the half-power mode, least over the corners
     - at least 0 uA
     - 353.9 uA
     - 328.9 uA (ff_hot_lowv lp=1)
     - macro extraction
   * - Core current in the half-power mode, greatest over the corners
     - at most 10000 uA
     - 353.9 uA
     - 380.1 uA (ff_cold lp=1)
     - macro extraction
   * - Core current in the half-power mode, least over 20 mismatch samples at ss_cold
     - at least 0 uA
     - 
     - 322.4 uA (ss_cold lp=1 sample 9)
     - macro extraction, 20 samples
   * - Core current in the half-power mode, greatest over 20 mismatch samples at ss_cold
     - at most 10000 uA
     - 
     - 388.9 uA (ss_cold lp=1 sample 13)
     - macro extraction, 20 samples
   * - Input third-order intercept at 2.44 GHz in the half-power mode, from the model
     - dBm
     - -13.43 dBm
     - -13.43 dBm (tt lp=1)
     - model fitted to the macro extraction
