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
     - 9.361
     - 467.7
     - 10.51
     - 8.327
     - 1120
     - 9.124
     - 88.6
     - 0.8656
     - 12.35
     - 0.13
     - -7.6
   * - ``ss_cold``
     - 43.66
     - 8.84
     - 500.1
     - 12.68
     - 8.062
     - 1244
     - 9.738
     - 85.83
     - 0.7108
     - 9.829
     - 0.13
     - -6.7
   * - ``ss_hot``
     - 43.66
     - 8.694
     - 489.5
     - 9.278
     - 11.33
     - 1300
     - 9.703
     - 88.37
     - 1.036
     - 15.33
     - 0.13
     - -8.3
   * - ``ff_cold``
     - 37.94
     - 11.03
     - 403.3
     - 11.46
     - 2.287
     - 804.5
     - 7.749
     - 139.7
     - 0.6899
     - 9.315
     - 0.15
     - -3.6
   * - ``ff_hot``
     - 38.43
     - 10.48
     - 411.8
     - 8.521
     - 4.622
     - 866.9
     - 7.698
     - 141.6
     - 1.007
     - 14.83
     - 0.14
     - -6.4
   * - ``ss_cold_rlow``
     - 40.51
     - 10.63
     - 410.3
     - 11.4
     - 3.145
     - 964.8
     - 7.65
     - 151.9
     - 0.7188
     - 9.875
     - 0.15
     - -4.6
   * - ``ff_hot_lowv``
     - 38.6
     - 10.4
     - 415.7
     - 8.501
     - 4.296
     - 863.5
     - 7.712
     - 142.3
     - 1.014
     - 15.02
     - 0.14
     - -6.0
   * - ``ff_rhigh``
     - 41.87
     - 8.78
     - 505.8
     - 10.96
     - 6.888
     - 1103
     - 10.05
     - 66.83
     - 0.8464
     - 12.08
     - 0.11
     - -6.0
   * - ``ss_hot_rlow``
     - 41.41
     - 10.11
     - 418.3
     - 8.736
     - 6.014
     - 1018
     - 7.632
     - 154.1
     - 1.053
     - 15.41
     - 0.15
     - -7.2
