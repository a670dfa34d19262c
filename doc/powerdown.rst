.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, mode, model, noise, powerdown, rf, sp, stability, startup).

.. list-table::
   :header-rows: 1

   * - Corner
     - Sleep current (uA)
     - Wake time (us)
     - Woken current error (%)
     - Body after wake (V)
     - Body-source peak (V)
     - Reference headroom (V)
   * - ``tt``
     - 0.0188
     - 2.88
     - -1.7e-05
     - 0.128
     - 0.341
     - 0.546
   * - ``ss_cold``
     - 0.00878
     - 3.82
     - -1.8e-05
     - 0.109
     - 0.347
     - 0.429
   * - ``ss_hot``
     - 0.0665
     - 3.40
     - -1.2e-05
     - 0.131
     - 0.376
     - 0.497
   * - ``ff_cold``
     - 0.00549
     - 2.46
     - -1.1e-05
     - 0.132
     - 0.300
     - 0.584
   * - ``ff_hot``
     - 0.675
     - 2.17
     - -1.5e-05
     - 0.154
     - 0.320
     - 0.654
   * - ``ss_cold_rlow``
     - 0.00646
     - 2.89
     - -4.9e-06
     - 0.112
     - 0.266
     - 0.429
   * - ``ff_hot_lowv``
     - 0.82
     - 2.32
     - -1.3e-05
     - 0.164
     - 0.313
     - 0.533
   * - ``ff_rhigh``
     - 0.11
     - 3.41
     - -1.3e-05
     - 0.142
     - 0.403
     - 0.563
   * - ``ss_hot_rlow``
     - 0.0591
     - 2.60
     - -1.4e-05
     - 0.134
     - 0.288
     - 0.497
