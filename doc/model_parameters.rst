.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (every block extracted).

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
     - 42.75
     - 9.362
     - 459.8
     - 10.51
     - 8.399
     - 1125
     - 9.103
     - 90
     - 0.8685
     - 12.11
     - 0.13
     - -7.7
   * - ``ss_cold``
     - 44.65
     - 8.816
     - 492.4
     - 12.71
     - 8.137
     - 1248
     - 9.714
     - 87.24
     - 0.7126
     - 9.644
     - 0.14
     - -6.8
   * - ``ss_hot``
     - 44.69
     - 8.66
     - 482
     - 9.318
     - 11.45
     - 1304
     - 9.683
     - 89.57
     - 1.041
     - 15.05
     - 0.13
     - -8.4
   * - ``ff_cold``
     - 38.67
     - 11.1
     - 395.3
     - 11.43
     - 2.257
     - 809.5
     - 7.729
     - 141.7
     - 0.6905
     - 9.105
     - 0.15
     - -3.7
   * - ``ff_hot``
     - 39.21
     - 10.52
     - 404
     - 8.498
     - 4.651
     - 871.4
     - 7.682
     - 143.2
     - 1.011
     - 14.54
     - 0.14
     - -6.6
   * - ``ss_cold_rlow``
     - 41.33
     - 10.68
     - 402.5
     - 11.36
     - 3.553
     - 970
     - 7.635
     - 153.3
     - 0.7209
     - 9.69
     - 0.15
     - -5.2
   * - ``ff_hot_lowv``
     - 39.37
     - 10.44
     - 407.8
     - 8.479
     - 4.38
     - 868.1
     - 7.696
     - 143.9
     - 1.018
     - 14.73
     - 0.14
     - -6.2
   * - ``ff_rhigh``
     - 42.85
     - 8.749
     - 498.4
     - 11.03
     - 6.717
     - 1106
     - 10.02
     - 68.58
     - 0.848
     - 11.83
     - 0.11
     - -6.0
   * - ``ss_hot_rlow``
     - 42.29
     - 10.14
     - 410.5
     - 8.722
     - 6.341
     - 1022
     - 7.62
     - 155.3
     - 1.058
     - 15.13
     - 0.15
     - -7.5
