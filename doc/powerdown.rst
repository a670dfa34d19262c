.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (every block extracted).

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
     - 0.029
     - 2.87
     - -1.4e-06
     - 0.128
     - 0.340
     - 0.546
   * - ``ss_cold``
     - 0.0013
     - 3.80
     - -1.6e-06
     - 0.109
     - 0.346
     - 0.429
   * - ``ss_hot``
     - 0.0662
     - 3.39
     - -9e-07
     - 0.131
     - 0.374
     - 0.497
   * - ``ff_cold``
     - 0.00326
     - 2.46
     - -2e-06
     - 0.132
     - 0.299
     - 0.584
   * - ``ff_hot``
     - 0.923
     - 2.17
     - -1.3e-06
     - 0.154
     - 0.319
     - 0.654
   * - ``ss_cold_rlow``
     - 0.00125
     - 2.87
     - -1.3e-06
     - 0.113
     - 0.265
     - 0.429
   * - ``ff_hot_lowv``
     - 0.857
     - 2.31
     - -1.3e-06
     - 0.165
     - 0.312
     - 0.533
   * - ``ff_rhigh``
     - 0.158
     - 3.40
     - -1.1e-06
     - 0.142
     - 0.402
     - 0.563
   * - ``ss_hot_rlow``
     - 0.0576
     - 2.60
     - -1.3e-06
     - 0.135
     - 0.286
     - 0.497
