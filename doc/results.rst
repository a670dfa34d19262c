.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (schematic lna_bias, the rest extracted).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst (where)
     - Source
   * - S21, least over 2.400 to 2.4835 GHz
     - at least 8 dB
     - 11.22 dB
     - 9.459 dB (ff_hot_lowv)
     - extraction
   * - S11, greatest over 2.400 to 2.4835 GHz
     - at most -8 dB
     - -18.22 dB
     - -14.58 dB (ff_cold)
     - extraction
   * - Noise figure at 2.44 GHz, from .noise
     - at most 5.5 dB
     - 3.84 dB
     - 4.978 dB (ss_hot_rlow)
     - extraction
   * - Body-source bias of the input device, greatest from power-on to steady state
     - at most 0.45 V
     - 0.3502 V
     - 0.4137 V (ff_rhigh)
     - extraction
   * - Total supply power, reference current included, settled
     - at most 1.1 mW
     - 1.025 mW
     - 1.025 mW (tt)
     - extraction
   * - Time from power-on at zero until the core current stays within 2% of its final value
     - at most 20 us
     - 3.4 us
     - 4.415 us (ss_cold)
     - extraction
   * - Phase margin of the body-bias loop
     - at least 50 deg
     - 90.78 deg
     - 89.52 deg (ss_cold)
     - extraction
   * - Phase margin of the body clamp's loop while it conducts
     - at least 50 deg
     - 65.5 deg
     - 63.32 deg (ss_hot_rlow)
     - extraction
   * - Transducer gain of a -40 dBm tone at 2.44 GHz in transient, whole circuit
     - at least 8 dB
     - 11.34 dB
     - 11.34 dB (tt)
     - extraction
   * - Transducer gain of a -40 dBm tone at 2.44 GHz in transient, whole circuit, every corner
     - at least 8 dB
     - 11.34 dB
     - 9.607 dB (ff_hot_lowv)
     - extraction
   * - Input third-order intercept at 2.44 GHz, from the model
     - at least -20 dBm
     - -7.666 dBm
     - -8.445 dBm (ss_hot)
     - model fitted to the extraction
   * - Greatest S21 difference across the band between the model and the transistors
     - at most 1 dB
     - 0.1362 dB
     - 0.1545 dB (ss_hot)
     - model fitted to the extraction
   * - Settled body voltage inside the loop window, so that the gate diode tracks M1
     - at least 0.08, at most 0.22 V
     - 0.1551 V
     - 0.1953 V (ff_hot_lowv)
     - extraction
   * - Settled body voltage inside the loop window, 20 mismatch samples at the typical corner
     - at least 0.08, at most 0.22 V
     - 
     - 0.2111 V (tt sample 16)
     - extraction, 20 samples
   * - Cascode bias below the supply, settled
     - at least 0.15 V
     - 0.3516 V
     - 0.2128 V (ss_cold)
     - extraction
   * - Clamp sinks 10 uA, twice the OTA's full output, within this much above its threshold
     - at most 20 mV
     - 7.812 mV
     - 15.55 mV (ss_cold_rlow)
     - extraction
   * - Clamp current with the body at 0.22 V, the top of the loop window
     - at most 0.2 uA
     - 1.209e-05 uA
     - 0.0009441 uA (ff_hot_lowv)
     - extraction
   * - Clamp threshold above the top of the loop window, 20 mismatch samples at ss, -40 C, 1.14 V, resistors low
     - at least 0.22 V
     - 
     - 0.2423 V (ss_cold_rlow sample 15)
     - extraction, 20 samples

Stretch rows, printed and gating nothing:

.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (schematic lna_bias, the rest extracted).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst (where)
     - Source
   * - Core current at the typical corner
     - uA
     - 675.9 uA
     - 675.9 uA (tt)
     - extraction
   * - Core current, least over the corners
     - at least 0 uA
     - 675.9 uA
     - 650.5 uA (ss_cold)
     - extraction
   * - Core current, greatest over the corners
     - at most 10000 uA
     - 675.9 uA
     - 728.2 uA (ff_cold)
     - extraction
   * - Core current, least over 20 mismatch samples at the typical corner
     - at least 0 uA
     - 
     - 584.6 uA (tt sample 10)
     - extraction, 20 samples
   * - Core current, greatest over 20 mismatch samples at the typical corner
     - at most 10000 uA
     - 
     - 730.4 uA (tt sample 2)
     - extraction, 20 samples
   * - Noise figure at 2.44 GHz, typical
     - at most 4.5 dB
     - 3.84 dB
     - 3.84 dB (tt)
     - extraction
   * - S21 across the band, typical
     - at least 10.5 dB
     - 11.22 dB
     - 11.22 dB (tt)
     - extraction
