.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, model, noise, powerdown, rf, sp, stability, startup).

.. list-table::
   :header-rows: 1

   * - Corner
     - R in (ohm)
     - L in (nH)
     - C in (fF)
     - gm (mS)
     - a3 (1/V2)
     - R tank (ohm)
     - L tank (nH)
     - C tank (fF)
     - en (nV/rtHz)
     - in (pA/rtHz)
     - S21 error (dB)
     - IIP3 (dBm)
   * - ``tt``
     - 41.09
     - 9.133
     - 474.4
     - 10.51
     - 8.595
     - 1107
     - 9.04
     - 93.7
     - 0.8652
     - 12.49
     - 0.13
     - -7.6
   * - ``ss_cold``
     - 42.83
     - 8.649
     - 505.5
     - 12.65
     - 8.367
     - 1224
     - 9.625
     - 91.79
     - 0.7101
     - 9.949
     - 0.14
     - -6.8
   * - ``ss_hot``
     - 42.79
     - 8.516
     - 494.6
     - 9.259
     - 11.71
     - 1278
     - 9.592
     - 94.31
     - 1.037
     - 15.52
     - 0.13
     - -8.5
   * - ``ff_cold``
     - 37.37
     - 10.75
     - 409.9
     - 11.52
     - 2.406
     - 800.4
     - 7.698
     - 144.2
     - 0.688
     - 9.388
     - 0.15
     - -3.7
   * - ``ff_hot``
     - 37.81
     - 10.21
     - 418.6
     - 8.537
     - 4.746
     - 861.3
     - 7.653
     - 145.8
     - 1.008
     - 14.99
     - 0.14
     - -6.5
   * - ``ss_cold_rlow``
     - 39.81
     - 10.36
     - 417.4
     - 11.43
     - 3.664
     - 956.3
     - 7.605
     - 156.2
     - 0.7181
     - 9.994
     - 0.15
     - -5.2
   * - ``ff_hot_lowv``
     - 37.97
     - 10.13
     - 422.4
     - 8.516
     - 4.467
     - 858.1
     - 7.666
     - 146.6
     - 1.014
     - 15.18
     - 0.15
     - -6.1
   * - ``ff_rhigh``
     - 41.16
     - 8.583
     - 511.7
     - 10.98
     - 6.887
     - 1089
     - 9.928
     - 72.63
     - 0.8452
     - 12.19
     - 0.11
     - -6.0
   * - ``ss_hot_rlow``
     - 40.65
     - 9.852
     - 425.4
     - 8.753
     - 6.397
     - 1008
     - 7.59
     - 158.3
     - 1.053
     - 15.6
     - 0.15
     - -7.4
