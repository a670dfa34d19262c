.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, mode, model, noise, powerdown, rf, sp, stability, startup).

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak at power-on (mA)
     - Peak at wake (mA)
   * - ``tt``
     - 2.38
     - 2.37
   * - ``ss_cold``
     - 2.47
     - 2.46
   * - ``ss_hot``
     - 2.08
     - 2.07
   * - ``ff_cold``
     - 2.82
     - 2.81
   * - ``ff_hot``
     - 2.31
     - 2.29
   * - ``ss_cold_rlow``
     - 2.01
     - 2.01
   * - ``ff_hot_lowv``
     - 2.00
     - 1.99
   * - ``ff_rhigh``
     - 2.80
     - 2.78
   * - ``ss_hot_rlow``
     - 1.76
     - 1.76
