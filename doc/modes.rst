.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, mode, model, noise, powerdown, rf, sp, stability, startup).

.. list-table::
   :header-rows: 1

   * - Quantity
     - lp low, tt
     - lp low, worst
     - lp high, tt
     - lp high, worst
   * - Power at tt (mW)
     - 1.062
     - 1.062 (tt)
     - 0.545
     - 0.545 (tt)
   * - Core current at tt (uA)
     - 676
     - 676 (tt)
     - 354
     - 354 (tt)
   * - S21, least over the band (dB)
     - 11.14
     - 9.41 (ss_hot)
     - 6.12
     - 3.68 (ss_hot)
   * - S11, greatest over the band (dB)
     - -18.7
     - -15.0 (ff_cold)
     - -15.6
     - -15.6 (ff_cold)
   * - NF at 2.44 GHz (dB)
     - 3.84
     - 4.98 (ss_hot_rlow)
     - 5.78
     - 7.54 (ss_hot_rlow)
   * - IIP3 from the model (dBm)
     - -7.6
     - -8.5 (ss_hot)
     - -13.4
     - -14.5 (ss_hot)
   * - Settling from power-on (us)
     - 3.50
     - 4.55 (ss_cold)
     - 3.66
     - 4.87 (ss_cold)
