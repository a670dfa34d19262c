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
     - 41.8
     - 9.361
     - 467.6
     - 10.48
     - 8.528
     - 1119
     - 9.051
     - 92.74
     - 0.8677
     - 12.41
     - 0.14
     - -7.7
   * - ``ss_cold``
     - 43.64
     - 8.845
     - 499.8
     - 12.67
     - 8.306
     - 1249
     - 9.636
     - 91.18
     - 0.7121
     - 9.868
     - 0.15
     - -6.8
   * - ``ss_hot``
     - 43.58
     - 8.706
     - 488.8
     - 9.256
     - 11.57
     - 1311
     - 9.553
     - 96.33
     - 1.039
     - 15.42
     - 0.15
     - -8.4
   * - ``ff_cold``
     - 37.93
     - 11.01
     - 403.8
     - 11.45
     - 2.416
     - 803
     - 7.712
     - 142.4
     - 0.6912
     - 9.357
     - 0.15
     - -3.8
   * - ``ff_hot``
     - 38.41
     - 10.46
     - 412.3
     - 8.5
     - 4.727
     - 864.4
     - 7.645
     - 145.5
     - 1.01
     - 14.91
     - 0.15
     - -6.5
   * - ``ss_cold_rlow``
     - 40.54
     - 10.62
     - 410.9
     - 11.38
     - 3.387
     - 963.2
     - 7.62
     - 154.2
     - 0.7204
     - 9.92
     - 0.15
     - -4.9
   * - ``ff_hot_lowv``
     - 38.58
     - 10.38
     - 416.3
     - 8.474
     - 4.421
     - 861.1
     - 7.659
     - 146.3
     - 1.018
     - 15.11
     - 0.15
     - -6.1
   * - ``ff_rhigh``
     - 41.79
     - 8.794
     - 504.9
     - 10.94
     - 7.038
     - 1105
     - 9.891
     - 74.37
     - 0.8481
     - 12.14
     - 0.13
     - -6.2
   * - ``ss_hot_rlow``
     - 41.4
     - 10.09
     - 419
     - 8.704
     - 6.289
     - 1015
     - 7.588
     - 157.5
     - 1.057
     - 15.52
     - 0.15
     - -7.3
