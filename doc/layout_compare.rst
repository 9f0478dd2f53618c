Filter rows before and after the clock generator was drawn and the power-down added
===================================================================================

Written by tools/compare_runs.py from two sign-off runs; do not edit. Before: the CI run of 41819ec. After: the CI run of 335bdb3. Margin is the distance from the value before to the nearer limit; a move over a tenth of it is marked, and explained below the table. A stretch row that was missed before has no margin.

.. list-table::
   :header-rows: 1

   * - row
     - where
     - before
     - after
     - margin before
     - move / margin
   * - f3db_tt
     - tt
     - 499.571
     - 499.518
     - 14.57
     - 0.004
   * - f3db
     - tt
     - 499.571
     - 499.518
     - 14.57
     - 0.004
   * - f3db
     - ss_cold
     - 499.604
     - 499.562
     - 14.6
     - 0.003
   * - f3db
     - ss_hot
     - 499.374
     - 499.308
     - 14.37
     - 0.005
   * - f3db
     - ff_hot
     - 499.234
     - 499.214
     - 14.23
     - 0.001
   * - gain_50k
     - tt
     - -0.015139
     - -0.013817
     - 0.08486
     - 0.016
   * - gain_50k
     - ss_cold
     - -0.019151
     - -0.019898
     - 0.08085
     - 0.009
   * - gain_50k
     - ss_hot
     - -0.017808
     - -0.017921
     - 0.08219
     - 0.001
   * - gain_50k
     - ff_hot
     - -0.016853
     - -0.01519
     - 0.08315
     - 0.020
   * - thd
     - tt
     - -78.3144
     - -75.8248
     - 18.31
     - 0.136 (over a tenth)
   * - thd
     - ss_cold
     - -75.5139
     - -74.9117
     - 15.51
     - 0.039
   * - thd
     - ss_hot
     - -84.7801
     - -82.8941
     - 24.78
     - 0.076
   * - thd
     - ff_hot
     - -79.8172
     - -78.4711
     - 19.82
     - 0.068
   * - atten_2m5
     - tt
     - 34.8812
     - 34.8651
     - 8.881
     - 0.002
   * - atten_2m5
     - ss_cold
     - 34.5351
     - 34.5326
     - 8.535
     - 0.000
   * - atten_2m5
     - ss_hot
     - 34.6435
     - 34.6331
     - 8.643
     - 0.001
   * - atten_2m5
     - ff_hot
     - 35.0898
     - 35.0797
     - 9.09
     - 0.001
   * - offset
     - tt, 3sigma of 30 samples (low)
     - -1.62567
     - -1.57825
     - 1.374
     - 0.035
   * - offset
     - tt, 3sigma of 30 samples (high)
     - 1.39283
     - 1.68667
     - 1.607
     - 0.183 (over a tenth)
   * - pm_ota
     - tt
     - 87.9525
     - 87.9522
     - 27.95
     - 0.000
   * - pm_ota
     - ss_cold
     - 89.0482
     - 89.043
     - 29.05
     - 0.000
   * - pm_ota
     - ss_hot
     - 90.1145
     - 90.1129
     - 30.11
     - 0.000
   * - pm_ota
     - ff_hot
     - 87.0508
     - 87.049
     - 27.05
     - 0.000
   * - pm_cmfb
     - tt
     - 99.4275
     - 99.2009
     - 54.43
     - 0.004
   * - pm_cmfb
     - ss_cold
     - 113.278
     - 113.178
     - 68.28
     - 0.001
   * - pm_cmfb
     - ss_hot
     - 105.488
     - 105.243
     - 60.49
     - 0.004
   * - pm_cmfb
     - ff_hot
     - 95.4431
     - 95.2419
     - 50.44
     - 0.004
   * - power
     - tt
     - 2.87743
     - 2.88397
     - 1.623
     - 0.004
   * - startup
     - tt
     - 2.56109
     - 2.56124
     - 7.439
     - 0.000
   * - startup
     - ss_cold
     - 2.7614
     - 2.76159
     - 7.239
     - 0.000
   * - startup
     - ss_hot
     - 2.56141
     - 2.5616
     - 7.439
     - 0.000
   * - startup
     - ff_hot
     - 2.46089
     - 2.46103
     - 7.539
     - 0.000
   * - model_f3db
     - tt
     - -0.170722
     - -0.163978
     - 0.8293
     - 0.008
   * - model_f3db
     - ss_cold
     - 0.011494
     - 0.026201
     - 0.9885
     - 0.015
   * - model_f3db
     - ss_hot
     - 0.077229
     - 0.188883
     - 0.9228
     - 0.121 (over a tenth)
   * - model_f3db
     - ff_hot
     - -0.159773
     - -0.169828
     - 0.8402
     - 0.012
   * - noise (stretch)
     - tt
     - 196.322
     - 196.309
     - 3.678
     - 0.004
   * - noise (stretch)
     - ss_cold
     - 183.068
     - 183.06
     - 16.93
     - 0.000
   * - noise (stretch)
     - ss_hot
     - 217.763
     - 217.745
     - -17.76
     - missed before
   * - noise (stretch)
     - ff_hot
     - 223.788
     - 223.755
     - -23.79
     - missed before
   * - model_fc
     - tt
     - 499.272
     - 499.272
     - 14.27
     - 0.000
   * - model_fc
     - ss_cold
     - 499.274
     - 499.274
     - 14.27
     - 0.000
   * - model_fc
     - ss_hot
     - 499.267
     - 499.267
     - 14.27
     - 0.000
   * - model_fc
     - ff_hot
     - 499.269
     - 499.269
     - 14.27
     - 0.000
   * - tg_ron
     - tt
     - 962.475
     - 962.475
     - 1538
     - 0.000
   * - tg_ron
     - ss_cold
     - 2143.34
     - 2143.34
     - 356.7
     - 0.000
   * - tg_ron
     - ss_hot
     - 1404.54
     - 1404.54
     - 1095
     - 0.000
   * - tg_ron
     - ff_hot
     - 678.959
     - 678.959
     - 1821
     - 0.000
   * - clk_gap12
     - tt
     - 2.1206
     - 2.3705
     - 1.121
     - 0.223 (over a tenth)
   * - clk_gap12
     - ss_cold
     - 3.0241
     - 3.355
     - 2.024
     - 0.163 (over a tenth)
   * - clk_gap12
     - ss_hot
     - 2.6907
     - 2.9764
     - 1.691
     - 0.169 (over a tenth)
   * - clk_gap12
     - ff_hot
     - 1.6633
     - 1.8714
     - 0.6633
     - 0.314 (over a tenth)
   * - clk_gap21
     - tt
     - 2.1158
     - 2.4001
     - 1.116
     - 0.255 (over a tenth)
   * - clk_gap21
     - ss_cold
     - 3.0193
     - 3.3997
     - 2.019
     - 0.188 (over a tenth)
   * - clk_gap21
     - ss_hot
     - 2.6746
     - 2.9981
     - 1.675
     - 0.193 (over a tenth)
   * - clk_gap21
     - ff_hot
     - 1.6581
     - 1.8941
     - 0.6581
     - 0.359 (over a tenth)
   * - clk_gap12b
     - tt
     - 1.7769
     - 2.013
     - 0.7769
     - 0.304 (over a tenth)
   * - clk_gap12b
     - ss_cold
     - 2.639
     - 2.9587
     - 1.639
     - 0.195 (over a tenth)
   * - clk_gap12b
     - ss_hot
     - 2.2691
     - 2.5441
     - 1.269
     - 0.217 (over a tenth)
   * - clk_gap12b
     - ff_hot
     - 1.3038
     - 1.4988
     - 0.3038
     - 0.642 (over a tenth)
   * - clk_gap21b
     - tt
     - 1.7944
     - 2.0538
     - 0.7944
     - 0.327 (over a tenth)
   * - clk_gap21b
     - ss_cold
     - 2.6734
     - 3.0269
     - 1.673
     - 0.211 (over a tenth)
   * - clk_gap21b
     - ss_hot
     - 2.2852
     - 2.5836
     - 1.285
     - 0.232 (over a tenth)
   * - clk_gap21b
     - ff_hot
     - 1.3108
     - 1.5249
     - 0.3108
     - 0.689 (over a tenth)
   * - clk_lag1
     - tt
     - 0.896
     - 1.1356
     - 0.396
     - 0.605 (over a tenth)
   * - clk_lag1
     - ss_cold
     - 1.1961
     - 1.4952
     - 0.6961
     - 0.430 (over a tenth)
   * - clk_lag1
     - ss_hot
     - 1.2152
     - 1.5088
     - 0.7152
     - 0.411 (over a tenth)
   * - clk_lag1
     - ff_hot
     - 0.7026
     - 0.9069
     - 0.2026
     - 1.008 (over a tenth)
   * - clk_lag2
     - tt
     - 0.8974
     - 1.1407
     - 0.3974
     - 0.612 (over a tenth)
   * - clk_lag2
     - ss_cold
     - 1.1997
     - 1.5049
     - 0.6997
     - 0.436 (over a tenth)
   * - clk_lag2
     - ss_hot
     - 1.218
     - 1.5166
     - 0.718
     - 0.416 (over a tenth)
   * - clk_lag2
     - ff_hot
     - 0.7036
     - 0.9095
     - 0.2036
     - 1.011 (over a tenth)
   * - clk_phase1
     - tt
     - 1.7916
     - 2.0614
     - 1.792
     - 0.151 (over a tenth)
   * - clk_phase1
     - ss_cold
     - 2.3716
     - 2.6978
     - 2.372
     - 0.138 (over a tenth)
   * - clk_phase1
     - ss_hot
     - 2.4022
     - 2.7317
     - 2.402
     - 0.137 (over a tenth)
   * - clk_phase1
     - ff_hot
     - 1.4283
     - 1.6695
     - 1.428
     - 0.169 (over a tenth)
   * - clk_adc_lead
     - tt
     - 1.592
     - 1.8234
     - 1.092
     - 0.212 (over a tenth)
   * - clk_adc_lead
     - ss_cold
     - 2.1315
     - 2.4077
     - 1.631
     - 0.169 (over a tenth)
   * - clk_adc_lead
     - ss_hot
     - 2.1578
     - 2.4392
     - 1.658
     - 0.170 (over a tenth)
   * - clk_adc_lead
     - ff_hot
     - 1.2611
     - 1.4674
     - 0.7611
     - 0.271 (over a tenth)
   * - clk_adc_gap
     - tt
     - 3.0253
     - 3.5726
     - 2.025
     - 0.270 (over a tenth)
   * - clk_adc_gap
     - ss_cold
     - 4.2363
     - 4.9506
     - 3.236
     - 0.221 (over a tenth)
   * - clk_adc_gap
     - ss_hot
     - 3.9137
     - 4.5613
     - 2.914
     - 0.222 (over a tenth)
   * - clk_adc_gap
     - ff_hot
     - 2.3665
     - 2.8213
     - 1.366
     - 0.333 (over a tenth)
   * - clk_edge
     - tt
     - 0.293164
     - 0.315409
     - 0.2068
     - 0.108 (over a tenth)
   * - clk_edge
     - ss_cold
     - 0.36783
     - 0.402591
     - 0.1322
     - 0.263 (over a tenth)
   * - clk_edge
     - ss_hot
     - 0.354305
     - 0.383484
     - 0.1457
     - 0.200 (over a tenth)
   * - clk_edge
     - ff_hot
     - 0.316939
     - 0.341196
     - 0.1831
     - 0.133 (over a tenth)
   * - clk_skew
     - tt
     - 0.0755
     - 0.2066
     - 0.2245
     - 0.584 (over a tenth)
   * - clk_skew
     - ss_cold
     - 0.1632
     - 0.2749
     - 0.1368
     - 0.817 (over a tenth)
   * - clk_skew
     - ss_hot
     - 0.0783
     - 0.2546
     - 0.2217
     - 0.795 (over a tenth)
   * - clk_skew
     - ff_hot
     - 0.1416
     - 0.2375
     - 0.1584
     - 0.605 (over a tenth)
   * - ota_gain
     - tt
     - 66.253
     - 66.2533
     - 6.253
     - 0.000
   * - ota_gain
     - ss_cold
     - 66.8286
     - 66.8288
     - 6.829
     - 0.000
   * - ota_gain
     - ss_hot
     - 65.0317
     - 65.0329
     - 5.032
     - 0.000
   * - ota_gain
     - ff_hot
     - 65.4005
     - 65.4045
     - 5.401
     - 0.001
   * - ota_slew
     - tt
     - 93.3759
     - 93.3508
     - 43.38
     - 0.001
   * - ota_slew
     - ss_cold
     - 89.7851
     - 89.7407
     - 39.79
     - 0.001
   * - ota_slew
     - ss_hot
     - 78.5613
     - 78.5366
     - 28.56
     - 0.001
   * - ota_slew
     - ff_hot
     - 97.9133
     - 97.839
     - 47.91
     - 0.002
   * - ota_ugf
     - tt
     - 65.2684
     - 65.2571
     - 10.27
     - 0.001
   * - ota_ugf
     - ss_cold
     - 106.96
     - 106.937
     - 51.96
     - 0.000
   * - ota_ugf
     - ss_hot
     - 58.8372
     - 58.8172
     - 3.837
     - 0.005
   * - ota_ugf
     - ff_hot
     - 59.5868
     - 59.5413
     - 4.587
     - 0.010
   * - ota_settle
     - tt
     - 25.2445
     - 25.2466
     - 14.76
     - 0.000
   * - ota_settle
     - ss_cold
     - 28.033
     - 28.0323
     - 11.97
     - 0.000
   * - ota_settle
     - ss_hot
     - 31.0931
     - 31.098
     - 8.907
     - 0.001
   * - ota_settle
     - ff_hot
     - 24.3402
     - 24.3583
     - 15.66
     - 0.001
   * - pm_ota_hold
     - tt
     - 74.1676
     - 74.1641
     - 29.17
     - 0.000
   * - pm_ota_hold
     - ss_cold
     - 65.882
     - 65.8768
     - 20.88
     - 0.000
   * - pm_ota_hold
     - ss_hot
     - 73.1424
     - 73.1378
     - 28.14
     - 0.000
   * - pm_ota_hold
     - ff_hot
     - 75.8791
     - 75.8696
     - 30.88
     - 0.000
   * - pm_ota2
     - tt
     - 91.0862
     - 91.0882
     - 31.09
     - 0.000
   * - pm_ota2
     - ss_cold
     - 98.4891
     - 98.4961
     - 38.49
     - 0.000
   * - pm_ota2
     - ss_hot
     - 93.9895
     - 93.9902
     - 33.99
     - 0.000
   * - pm_ota2
     - ff_hot
     - 89.6991
     - 89.7007
     - 29.7
     - 0.000
   * - pm_ota2_hold
     - tt
     - 70.1735
     - 70.1734
     - 25.17
     - 0.000
   * - pm_ota2_hold
     - ss_cold
     - 62.2781
     - 62.272
     - 17.28
     - 0.000
   * - pm_ota2_hold
     - ss_hot
     - 68.8268
     - 68.8244
     - 23.83
     - 0.000
   * - pm_ota2_hold
     - ff_hot
     - 72.6011
     - 72.5955
     - 27.6
     - 0.000
   * - pm_ota_dc_paths
     - tt
     - 0.066
     - 0.0688
     - 0.934
     - 0.003
   * - pm_ota_dc_paths
     - ss_cold
     - 0.0033
     - 0.0472
     - 0.9967
     - 0.044
   * - pm_ota_dc_paths
     - ss_hot
     - 0.0151
     - 0.0096
     - 0.9849
     - 0.006
   * - pm_ota_dc_paths
     - ff_hot
     - 0.0042
     - 0.0043
     - 0.9958
     - 0.000
   * - pm_cmfb_hold
     - tt
     - 97.0342
     - 97.181
     - 52.03
     - 0.003
   * - pm_cmfb_hold
     - ss_cold
     - 86.381
     - 86.7018
     - 41.38
     - 0.008
   * - pm_cmfb_hold
     - ss_hot
     - 93.4937
     - 93.8476
     - 48.49
     - 0.007
   * - pm_cmfb_hold
     - ff_hot
     - 94.379
     - 94.3957
     - 49.38
     - 0.000
   * - pm_cmfb2
     - tt
     - 99.4711
     - 99.1899
     - 54.47
     - 0.005
   * - pm_cmfb2
     - ss_cold
     - 118.012
     - 117.819
     - 73.01
     - 0.003
   * - pm_cmfb2
     - ss_hot
     - 106.878
     - 106.567
     - 61.88
     - 0.005
   * - pm_cmfb2
     - ff_hot
     - 95.1417
     - 94.8837
     - 50.14
     - 0.005
   * - pm_cmfb2_hold
     - tt
     - 82.351
     - 82.6537
     - 37.35
     - 0.008
   * - pm_cmfb2_hold
     - ss_cold
     - 81.0655
     - 81.4137
     - 36.07
     - 0.010
   * - pm_cmfb2_hold
     - ss_hot
     - 82.8614
     - 83.2157
     - 37.86
     - 0.009
   * - pm_cmfb2_hold
     - ff_hot
     - 81.2477
     - 81.5387
     - 36.25
     - 0.008
   * - image_gain (stretch)
     - tt
     - -0.804247
     - -0.807346
     - -25.2
     - missed before
   * - image_gain (stretch)
     - ss_cold
     - -0.891226
     - -0.896957
     - -25.11
     - missed before
   * - image_gain (stretch)
     - ss_hot
     - -0.8791
     - -0.883925
     - -25.12
     - missed before
   * - image_gain (stretch)
     - ff_hot
     - -0.808014
     - -0.809752
     - -25.19
     - missed before

Rows that only the second run has:

.. list-table::
   :header-rows: 1

   * - row
     - where
     - after
   * - pd_current
     - tt
     - 0.0137369
   * - pd_current
     - ss_cold
     - 0.000849774
   * - pd_current
     - ss_hot
     - 0.0324207
   * - pd_current_ff_hot
     - ff_hot
     - 0.163034
   * - wake_us
     - tt
     - 2.26114
   * - wake_us
     - ss_cold
     - 3.16148
   * - wake_us
     - ss_hot
     - 2.2615
   * - wake_us
     - ff_hot
     - 2.46093

Between the two runs the clock generator went from its schematic to its merged extraction, with
the nand on pd as its first gate and its two predriver nmos widened (phi1's from 1.8 to 2.1 um,
phi2's from 1.2 to 1.4 um); the bias gained its power-down gates, the integrators their output and
cmc clamps, and the integrators' gain benches an initial condition on cmc. The moves marked above
are explained here.

- clk_ rows: the extraction's wiring and junctions slow the clock generator's RC delays and
  edges, so every gap and lag grew by 0.2 to 0.4 ns, clk_phase1 and clk_adc_lead by 0.2 to 0.33 ns,
  clk_adc_gap by 0.46 to 0.71 ns and the slowest edge by 0.02 to 0.04 ns (as the clock generator's
  own configuration also showed in signoff sim of signoff/clkgen.toml, bench clkgen, on
  the schematic and on the extraction at each corner, while the block was drawn). clk_skew also
  changed how it is read: the bench had gathered the ten signed skews with ngspice's compose,
  which merged each negative value into the one before it, so the figures before were too low
  (failure note "Clock generator bench reading its skew from merged values"). Read value by value,
  the schematic gave 0.210 to 0.279 ns, and the extraction 0.207 to 0.275 ns after the predriver
  nmos were widened (failure note "Clock generator skew on the extraction").
- thd at tt, -78.31 to -75.82 dBc: the thd record at tt with the clock generator as its schematic
  and everything else as in the second run read -78.19 dBc (signoff sim of a copy of the
  configuration without the clock generator's extraction), so the move comes from the drawn clock
  generator's slower edges and longer lags, not from the power-down devices.
- offset, high side, 1.39 to 1.69 mV: the 30 samples keep their seeds, but the netlist gained
  devices (the clamps, the bias's power-down gates, the clock generator's extraction), so each
  sample draws other mismatch values (sample 1 read +0.18 mV before and +1.04 mV after). The mean
  went from -0.116 to +0.054 mV and the sigma from 0.503 to 0.544 mV, within the spread of a
  30-sample estimate.
- model_f3db at ss_hot, +0.08 to +0.19 %: the model's figure did not move (499.267 kHz in both).
  The model bench's fit of its short transistor record moved from 498.88 to 498.33 kHz at ss_hot,
  while the f3db record at that corner moved from 499.37 to 499.31 kHz, so the move is in the
  short record's fit.
