With lp low (full power):

.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, mode, model, noise, powerdown, rf, sp, stability, startup).

.. list-table::
   :header-rows: 1

   * - Card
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
   * - ``weilna_tt``
     - 41.09
     - 9.133
     - 474.3
     - 10.51
     - 8.592
     - 1107
     - 9.04
     - 93.71
     - 0.8654
     - 12.5
     - 0.13
     - -7.6
   * - ``weilna_ss_cold``
     - 42.82
     - 8.649
     - 505.5
     - 12.65
     - 8.252
     - 1224
     - 9.625
     - 91.79
     - 0.7102
     - 9.951
     - 0.14
     - -6.8
   * - ``weilna_ss_hot``
     - 42.79
     - 8.516
     - 494.6
     - 9.255
     - 11.72
     - 1278
     - 9.592
     - 94.31
     - 1.037
     - 15.53
     - 0.13
     - -8.5
   * - ``weilna_ff_cold``
     - 37.37
     - 10.75
     - 409.9
     - 11.51
     - 2.412
     - 800.5
     - 7.698
     - 144.2
     - 0.6881
     - 9.389
     - 0.15
     - -3.7
   * - ``weilna_ff_hot``
     - 37.81
     - 10.21
     - 418.6
     - 8.529
     - 4.761
     - 861.6
     - 7.653
     - 145.8
     - 1.008
     - 15
     - 0.14
     - -6.5
   * - ``weilna_ss_cold_rlow``
     - 39.81
     - 10.35
     - 417.4
     - 11.42
     - 3.68
     - 956.5
     - 7.604
     - 156.2
     - 0.7183
     - 9.998
     - 0.15
     - -5.2
   * - ``weilna_ff_hot_lowv``
     - 37.97
     - 10.13
     - 422.4
     - 8.506
     - 4.487
     - 858.4
     - 7.665
     - 146.6
     - 1.015
     - 15.19
     - 0.15
     - -6.1
   * - ``weilna_ff_rhigh``
     - 41.16
     - 8.583
     - 511.6
     - 10.97
     - 6.874
     - 1089
     - 9.928
     - 72.63
     - 0.8453
     - 12.2
     - 0.11
     - -6.0
   * - ``weilna_ss_hot_rlow``
     - 40.65
     - 9.851
     - 425.4
     - 8.746
     - 6.408
     - 1008
     - 7.589
     - 158.3
     - 1.054
     - 15.61
     - 0.15
     - -7.4

With lp high (half power):

.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (lna_clamp extracted: clamp_dc; macro weilna_core extracted: clamp_loop, loop, mode, model, noise, powerdown, rf, sp, stability, startup).

.. list-table::
   :header-rows: 1

   * - Card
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
   * - ``weilna_tt_lp``
     - 41.02
     - 8.631
     - 467.6
     - 5.508
     - 31.91
     - 1230
     - 8.961
     - 96.92
     - 1.163
     - 18.7
     - 0.14
     - -13.4
   * - ``weilna_ss_cold_lp``
     - 41.23
     - 8.545
     - 482.9
     - 6.622
     - 39.03
     - 1347
     - 9.537
     - 95.95
     - 0.908
     - 14.37
     - 0.15
     - -14.0
   * - ``weilna_ss_hot_lp``
     - 41.43
     - 8.483
     - 458.6
     - 4.282
     - 39.92
     - 1379
     - 9.493
     - 99.83
     - 1.471
     - 24.43
     - 0.14
     - -14.5
   * - ``weilna_ff_cold_lp``
     - 38.16
     - 9.918
     - 423.8
     - 6.925
     - 14.22
     - 914.4
     - 7.587
     - 147.7
     - 0.8607
     - 13.15
     - 0.15
     - -11.1
   * - ``weilna_ff_hot_lp``
     - 39.73
     - 9.152
     - 429.1
     - 4.153
     - 21.35
     - 985.8
     - 7.538
     - 150.9
     - 1.507
     - 24.85
     - 0.14
     - -12.5
   * - ``weilna_ss_cold_rlow_lp``
     - 39.73
     - 9.538
     - 430.1
     - 6.577
     - 29.27
     - 1055
     - 7.537
     - 159.8
     - 0.9204
     - 14.38
     - 0.15
     - -13.9
   * - ``weilna_ff_hot_lowv_lp``
     - 39.76
     - 9.097
     - 431.5
     - 4.116
     - 21.65
     - 984
     - 7.548
     - 151.9
     - 1.52
     - 25.17
     - 0.14
     - -12.5
   * - ``weilna_ff_rhigh_lp``
     - 40.97
     - 8.423
     - 485.1
     - 5.541
     - 24.76
     - 1244
     - 9.817
     - 76.23
     - 1.131
     - 18.21
     - 0.13
     - -12.0
   * - ``weilna_ss_hot_rlow_lp``
     - 40.89
     - 8.947
     - 432.3
     - 4.515
     - 33.18
     - 1094
     - 7.537
     - 162.1
     - 1.501
     - 24.46
     - 0.15
     - -14.2
