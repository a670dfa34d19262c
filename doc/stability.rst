.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, mode, model, noise, powerdown, rf, sp, stability, startup).

.. list-table::
   :header-rows: 1

   * - Corner
     - Least mu, 10 MHz to 20 GHz
     - Least mu, 1 to 20 GHz
   * - ``tt``
     - 1.0000008
     - 1.0101
   * - ``ss_cold``
     - 1.0000010
     - 1.0130
   * - ``ss_hot``
     - 1.0000011
     - 1.0142
   * - ``ff_cold``
     - 1.0000006
     - 1.0072
   * - ``ff_hot``
     - 1.0000006
     - 1.0077
   * - ``ss_cold_rlow``
     - 1.0000006
     - 1.0072
   * - ``ff_hot_lowv``
     - 1.0000006
     - 1.0077
   * - ``ff_rhigh``
     - 1.0000011
     - 1.0137
   * - ``ss_hot_rlow``
     - 1.0000006
     - 1.0077
