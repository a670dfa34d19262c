.. Written by scripts/datasheet_tables.py (make plots) from signoff run signoff/weilna.toml (schematic lna_bias, the rest extracted).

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
     - 41.84
     - 9.362
     - 467.7
     - 10.51
     - 8.337
     - 1120
     - 9.124
     - 88.6
     - 0.8654
     - 12.35
     - 0.13
     - -7.6
   * - ``ss_cold``
     - 43.66
     - 8.84
     - 500.2
     - 12.69
     - 8.068
     - 1244
     - 9.738
     - 85.83
     - 0.7106
     - 9.825
     - 0.13
     - -6.7
   * - ``ss_hot``
     - 43.66
     - 8.694
     - 489.5
     - 9.285
     - 11.31
     - 1300
     - 9.704
     - 88.36
     - 1.036
     - 15.33
     - 0.13
     - -8.3
   * - ``ff_cold``
     - 37.94
     - 11.03
     - 403.3
     - 11.46
     - 2.31
     - 804.4
     - 7.749
     - 139.7
     - 0.6899
     - 9.314
     - 0.15
     - -3.6
   * - ``ff_hot``
     - 38.43
     - 10.48
     - 411.8
     - 8.523
     - 4.624
     - 866.8
     - 7.698
     - 141.6
     - 1.007
     - 14.83
     - 0.14
     - -6.4
   * - ``ss_cold_rlow``
     - 40.52
     - 10.63
     - 410.3
     - 11.41
     - 3.161
     - 964.7
     - 7.65
     - 151.9
     - 0.7186
     - 9.87
     - 0.15
     - -4.6
   * - ``ff_hot_lowv``
     - 38.6
     - 10.4
     - 415.7
     - 8.505
     - 4.294
     - 863.4
     - 7.712
     - 142.3
     - 1.014
     - 15.02
     - 0.14
     - -6.0
   * - ``ff_rhigh``
     - 41.87
     - 8.78
     - 505.9
     - 10.96
     - 6.896
     - 1103
     - 10.05
     - 66.83
     - 0.8463
     - 12.08
     - 0.11
     - -6.0
   * - ``ss_hot_rlow``
     - 41.41
     - 10.11
     - 418.3
     - 8.741
     - 6.011
     - 1018
     - 7.632
     - 154.1
     - 1.052
     - 15.41
     - 0.15
     - -7.2
