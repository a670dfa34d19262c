.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, mode, model, noise, powerdown, rf, sp, stability, startup).

.. list-table::
   :header-rows: 1

   * - Corner
     - Change time (us)
     - Current error (%)
     - Body-source peak (V)
   * - ``tt``
     - 3.05
     - -0.0051
     - 0.341
   * - ``ss_cold``
     - 4.10
     - -0.02
     - 0.347
   * - ``ss_hot``
     - 3.56
     - -0.014
     - 0.375
   * - ``ff_cold``
     - 2.59
     - -0.00075
     - 0.300
   * - ``ff_hot``
     - 2.41
     - -0.0028
     - 0.320
   * - ``ss_cold_rlow``
     - 3.04
     - -0.00046
     - 0.267
   * - ``ff_hot_lowv``
     - 2.57
     - -0.0023
     - 0.313
   * - ``ff_rhigh``
     - 3.55
     - -0.036
     - 0.403
   * - ``ss_hot_rlow``
     - 2.74
     - -0.00034
     - 0.288
