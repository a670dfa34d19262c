.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, model, noise, powerdown, rf, sp, stability, startup).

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
     - 0.0212
     - 2.88
     - -1.5e-05
     - 0.128
     - 0.340
     - 0.546
   * - ``ss_cold``
     - 0.00713
     - 3.81
     - -6.5e-06
     - 0.109
     - 0.345
     - 0.429
   * - ``ss_hot``
     - 0.0638
     - 3.40
     - -1.2e-05
     - 0.131
     - 0.374
     - 0.497
   * - ``ff_cold``
     - 0.00572
     - 2.46
     - -1.9e-05
     - 0.132
     - 0.298
     - 0.584
   * - ``ff_hot``
     - 0.677
     - 2.17
     - -2.9e-06
     - 0.154
     - 0.319
     - 0.654
   * - ``ss_cold_rlow``
     - 0.00853
     - 2.88
     - -1.8e-05
     - 0.113
     - 0.265
     - 0.429
   * - ``ff_hot_lowv``
     - 0.822
     - 2.32
     - -1.7e-06
     - 0.165
     - 0.312
     - 0.533
   * - ``ff_rhigh``
     - 0.108
     - 3.41
     - -1.3e-05
     - 0.142
     - 0.402
     - 0.563
   * - ``ss_hot_rlow``
     - 0.0601
     - 2.61
     - -3e-06
     - 0.135
     - 0.287
     - 0.497
