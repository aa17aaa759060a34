Figures at the corners and crossings
====================================

.. written by make corners at commit c33c9b9 with uncommitted changes, 2026-12-23, with the table writer of that commit; the next make corners rewrites it with scripts/tables.py

These figures come from make corners at commit c33c9b9 with uncommitted changes on 2026-12-23. Every bench of the receiver ran with the drawn tia, gm and lpf extracted (capacitance only) and the other blocks schematic with estimated wire loads, at the locked corners (tt, ss_cold, ss_hot, ff_hot) and at the crossings of the specification's ranges that CI does not run. The offset figures are over 30 fixed-seed mismatch samples and every other figure is from the nominal circuit. A row printed in bold is missed at that corner.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Conditions
   * - tt
     - tt, 1.80 V, 27 °C, R and C typical
   * - ss_cold
     - ss, 1.62 V, -40 °C, R and C high
   * - ss_hot
     - ss, 1.62 V, 85 °C, R and C high
   * - ff_hot
     - ff, 1.98 V, 85 °C, R and C low
   * - ff_1v62_85c_rclow
     - ff, 1.62 V, 85 °C, R and C low
   * - ff_1v62_m40c_rchigh
     - ff, 1.62 V, -40 °C, R and C high
   * - ss_1v98_85c_rclow
     - ss, 1.98 V, 85 °C, R and C low
   * - ss_1v62_m40c_rclow
     - ss, 1.62 V, -40 °C, R and C low
   * - ff_1v98_85c_rchigh
     - ff, 1.98 V, 85 °C, R and C high

.. list-table:: Rows, worst value
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_1v62_85c_rclow
     - ff_1v62_m40c_rchigh
     - ss_1v98_85c_rclow
     - ss_1v62_m40c_rclow
     - ff_1v98_85c_rchigh
   * - transimpedance
     - at least 66 dBohm
     - 83.4246
     - 86.1605
     - 84.1555
     - 79.0725
     - 78.4376
     - 88.637
     - 78.2728
     - 79.1208
     - 86.1183
   * - bandwidth
     - at least 250 MHz
     - 436.785
     - 404.046
     - 376.655
     - 484.232
     - 459.402
     - 393.376
     - 505.514
     - 517.156
     - 361.307
   * - low_cutoff
     - at most 50 kHz
     - 14.6029
     - 14.8116
     - 11.356
     - 10.6772
     - 9.77305
     - 21.695
     - 10.5414
     - 10.8998
     - 13.3711
   * - baseline_shift
     - at most 10 %
     - 0.15685
     - 0.134455
     - 0.0671246
     - 0.0941917
     - 0.0888386
     - 0.213401
     - 0.094619
     - 0.0995323
     - 0.118589
   * - eye_height
     - at least 35 mV
     - 430.588
     - 564.582
     - 458.474
     - 264.678
     - 245.921
     - 740.448
     - 242.267
     - 262.696
     - 577.671
   * - offset
     - at most 5 mV
     - 2.503652
     - 2.32146
     - 2.521232
     - 3.033265
     - 3.082336
     - 1.989983
     - 3.14677
     - 3.092663
     - 2.389857
   * - wakeup
     - at most 1000 ns
     - 272.264
     - 389.764
     - 222.264
     - 444.725
     - 317.225
     - 389.764
     - 432.225
     - 249.725
     - 432.264
   * - power
     - at most 14 mW
     - 7.51684
     - 5.397501
     - 6.578016
     - 8.232014
     - 6.594226
     - 6.539145
     - 8.469347
     - 5.426052
     - 8.211438
   * - function_typical
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - function
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - loop_stability
     - at least 60 deg
     - 94.32768
     - 92.09681
     - 93.5165
     - 99.21421
     - 100.0331
     - 88.37839
     - 99.85557
     - 100.4287
     - 91.89958
   * - noise
     - at most 0.3 uA
     - 0.1775149
     - 0.1521344
     - 0.1811966
     - 0.1938106
     - 0.1911876
     - 0.1607157
     - 0.1952435
     - 0.1598696
     - 0.1807753
   * - pd_current
     - at most 5 uA
     - 0.2423064
     - 0.2002316
     - 0.2241305
     - 2.252826
     - 1.133491
     - 0.2040908
     - 0.2788051
     - 0.1973637
     - 2.269317
   * - offset_spread
     - at least -5, at most 5 mV
     - 2.887383
     - 2.877492
     - 2.880445
     - 3.405103
     - 3.501994
     - 2.50896
     - 3.532831
     - 3.80632
     - 2.745401
   * - wakeup_average_high
     - at most 1000 ns
     - 272.264
     - 389.764
     - 222.264
     - 327.225
     - 274.725
     - 389.764
     - 317.225
     - 249.725
     - 312.264
   * - wakeup_average_low
     - at most 1000 ns
     - 257.264
     - 322.264
     - 222.264
     - 444.725
     - 257.225
     - 217.264
     - 432.225
     - 242.225
     - 432.264

.. list-table:: Loop and power-down figures
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_1v62_85c_rclow
     - ff_1v62_m40c_rchigh
     - ss_1v98_85c_rclow
     - ss_1v62_m40c_rclow
     - ff_1v98_85c_rchigh
   * - Loop gain T0 at 1 Hz
     - 16.988
     - 21.067
     - 16.609
     - 9.4179
     - 8.5112
     - 35.139
     - 8.5944
     - 8.3755
     - 21.57
   * - Phase margin, normal (deg)
     - 94.328
     - 92.097
     - 93.516
     - 99.214
     - 100.03
     - 88.378
     - 99.856
     - 100.43
     - 91.9
   * - Phase margin, partial step (deg)
     - 97.74
     - 96.656
     - 97.175
     - 101
     - 101.69
     - 95.396
     - 101.58
     - 102.1
     - 96.314
   * - Phase margin, deep step (deg)
     - 97.811
     - 96.775
     - 97.273
     - 101.04
     - 101.71
     - 95.648
     - 101.61
     - 102.1
     - 96.454
   * - Dark offset with its sign, sigma of 30 (mV)
     - 0.905
     - 0.893
     - 0.906
     - 1.06
     - 1.09
     - 0.787
     - 1.1
     - 1.16
     - 0.867
   * - Lit offset magnitude, largest of 30 (mV)
     - 7.9553
     - 8.7766
     - 8.6552
     - 8.9114
     - 9.1749
     - 7.5332
     - 8.9973
     - 10.128
     - 8.5079
   * - ina held in power-down (V)
     - 0.40289
     - 0.44554
     - 0.47451
     - 0.35386
     - 0.35374
     - 0.45297
     - 0.34812
     - 0.32522
     - 0.47963

Misses
------

None.
