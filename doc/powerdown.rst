.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (schematic lna_bias, the rest extracted).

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
     - 0.0316
     - 2.88
     - 1.3e-07
     - 0.133
     - 0.340
     - 0.546
   * - ``ss_cold``
     - 0.00154
     - 3.77
     - -6.2e-07
     - 0.114
     - 0.346
     - 0.429
   * - ``ss_hot``
     - 0.0709
     - 3.38
     - -5.1e-07
     - 0.134
     - 0.374
     - 0.498
   * - ``ff_cold``
     - 0.0101
     - 2.56
     - -9.8e-07
     - 0.149
     - 0.299
     - 0.585
   * - ``ff_hot``
     - 0.985
     - 2.23
     - -5.8e-07
     - 0.162
     - 0.319
     - 0.654
   * - ``ss_cold_rlow``
     - 0.00245
     - 2.93
     - 5.6e-08
     - 0.118
     - 0.265
     - 0.429
   * - ``ff_hot_lowv``
     - 0.899
     - 2.39
     - -6.8e-07
     - 0.173
     - 0.311
     - 0.533
   * - ``ff_rhigh``
     - 0.175
     - 3.38
     - -3.5e-07
     - 0.152
     - 0.402
     - 0.564
   * - ``ss_hot_rlow``
     - 0.0614
     - 2.67
     - -1.6e-07
     - 0.138
     - 0.286
     - 0.498
