Filter rows before and after integrator 2 and the bias were drawn
=================================================================

Written by tools/compare_runs.py from two sign-off runs; do not edit. Before: the CI run of 789db95, integrator 1 drawn. After: the CI run of 25b35eb, integrators 1 and 2 and the bias drawn. Margin is the distance from the value before to the nearer limit; a move over a tenth of it is marked, and explained below the table. A stretch row that was missed before has no margin.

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
     - 498.302
     - 499.571
     - 13.3
     - 0.095
   * - f3db
     - tt
     - 498.302
     - 499.571
     - 13.3
     - 0.095
   * - f3db
     - ss_cold
     - 498.702
     - 499.604
     - 13.7
     - 0.066
   * - f3db
     - ss_hot
     - 498.592
     - 499.374
     - 13.59
     - 0.058
   * - f3db
     - ff_hot
     - 496.93
     - 499.234
     - 11.93
     - 0.193 (over a tenth)
   * - gain_50k
     - tt
     - -0.016017
     - -0.015139
     - 0.08398
     - 0.010
   * - gain_50k
     - ss_cold
     - -0.017392
     - -0.019151
     - 0.08261
     - 0.021
   * - gain_50k
     - ss_hot
     - -0.01615
     - -0.017808
     - 0.08385
     - 0.020
   * - gain_50k
     - ff_hot
     - -0.018247
     - -0.016853
     - 0.08175
     - 0.017
   * - thd
     - tt
     - -72.3059
     - -78.3144
     - 12.31
     - 0.488 (over a tenth)
   * - thd
     - ss_cold
     - -78.0343
     - -75.5139
     - 18.03
     - 0.140 (over a tenth)
   * - thd
     - ss_hot
     - -78.3423
     - -84.7801
     - 18.34
     - 0.351 (over a tenth)
   * - thd
     - ff_hot
     - -77.4813
     - -79.8172
     - 17.48
     - 0.134 (over a tenth)
   * - atten_2m5
     - tt
     - 34.0663
     - 34.8812
     - 8.066
     - 0.101 (over a tenth)
   * - atten_2m5
     - ss_cold
     - 33.865
     - 34.5351
     - 7.865
     - 0.085
   * - atten_2m5
     - ss_hot
     - 33.9522
     - 34.6435
     - 7.952
     - 0.087
   * - atten_2m5
     - ff_hot
     - 34.1049
     - 35.0898
     - 8.105
     - 0.122 (over a tenth)
   * - offset
     - tt, 3sigma of 30 samples (low)
     - -1.6414
     - -1.62567
     - 1.359
     - 0.012
   * - offset
     - tt, 3sigma of 30 samples (high)
     - 1.29495
     - 1.39283
     - 1.705
     - 0.057
   * - pm_ota
     - tt
     - 87.5159
     - 87.9525
     - 27.52
     - 0.016
   * - pm_ota
     - ss_cold
     - 88.4554
     - 89.0482
     - 28.46
     - 0.021
   * - pm_ota
     - ss_hot
     - 89.7347
     - 90.1145
     - 29.73
     - 0.013
   * - pm_ota
     - ff_hot
     - 86.6117
     - 87.0508
     - 26.61
     - 0.017
   * - pm_cmfb
     - tt
     - 99.2625
     - 99.4275
     - 54.26
     - 0.003
   * - pm_cmfb
     - ss_cold
     - 113.801
     - 113.278
     - 68.8
     - 0.008
   * - pm_cmfb
     - ss_hot
     - 105.583
     - 105.488
     - 60.58
     - 0.002
   * - pm_cmfb
     - ff_hot
     - 95.2093
     - 95.4431
     - 50.21
     - 0.005
   * - power
     - tt
     - 2.87022
     - 2.87743
     - 1.63
     - 0.004
   * - startup
     - tt
     - 2.56109
     - 2.56109
     - 7.439
     - 0.000
   * - startup
     - ss_cold
     - 2.7614
     - 2.7614
     - 7.239
     - 0.000
   * - startup
     - ss_hot
     - 2.56141
     - 2.56141
     - 7.439
     - 0.000
   * - startup
     - ff_hot
     - 2.46089
     - 2.46089
     - 7.539
     - 0.000
   * - model_f3db
     - tt
     - 0.129822
     - -0.170722
     - 0.8702
     - 0.345 (over a tenth)
   * - model_f3db
     - ss_cold
     - 0.198039
     - 0.011494
     - 0.802
     - 0.233 (over a tenth)
   * - model_f3db
     - ss_hot
     - 0.249728
     - 0.077229
     - 0.7503
     - 0.230 (over a tenth)
   * - model_f3db
     - ff_hot
     - 0.555478
     - -0.159773
     - 0.4445
     - 1.609 (over a tenth)
   * - noise (stretch)
     - tt
     - 203.176
     - 196.322
     - -3.176
     - missed before
   * - noise (stretch)
     - ss_cold
     - 197.531
     - 183.068
     - 2.469
     - 5.858 (over a tenth)
   * - noise (stretch)
     - ss_hot
     - 228.767
     - 217.763
     - -28.77
     - missed before
   * - noise (stretch)
     - ff_hot
     - 229.081
     - 223.788
     - -29.08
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
     - 2.1206
     - 1.121
     - 0.000
   * - clk_gap12
     - ss_cold
     - 3.0241
     - 3.0241
     - 2.024
     - 0.000
   * - clk_gap12
     - ss_hot
     - 2.6907
     - 2.6907
     - 1.691
     - 0.000
   * - clk_gap12
     - ff_hot
     - 1.6633
     - 1.6633
     - 0.6633
     - 0.000
   * - clk_gap21
     - tt
     - 2.1158
     - 2.1158
     - 1.116
     - 0.000
   * - clk_gap21
     - ss_cold
     - 3.0193
     - 3.0193
     - 2.019
     - 0.000
   * - clk_gap21
     - ss_hot
     - 2.6746
     - 2.6746
     - 1.675
     - 0.000
   * - clk_gap21
     - ff_hot
     - 1.6581
     - 1.6581
     - 0.6581
     - 0.000
   * - clk_gap12b
     - tt
     - 1.7769
     - 1.7769
     - 0.7769
     - 0.000
   * - clk_gap12b
     - ss_cold
     - 2.639
     - 2.639
     - 1.639
     - 0.000
   * - clk_gap12b
     - ss_hot
     - 2.2691
     - 2.2691
     - 1.269
     - 0.000
   * - clk_gap12b
     - ff_hot
     - 1.3038
     - 1.3038
     - 0.3038
     - 0.000
   * - clk_gap21b
     - tt
     - 1.7944
     - 1.7944
     - 0.7944
     - 0.000
   * - clk_gap21b
     - ss_cold
     - 2.6734
     - 2.6734
     - 1.673
     - 0.000
   * - clk_gap21b
     - ss_hot
     - 2.2852
     - 2.2852
     - 1.285
     - 0.000
   * - clk_gap21b
     - ff_hot
     - 1.3108
     - 1.3108
     - 0.3108
     - 0.000
   * - clk_lag1
     - tt
     - 0.896
     - 0.896
     - 0.396
     - 0.000
   * - clk_lag1
     - ss_cold
     - 1.1961
     - 1.1961
     - 0.6961
     - 0.000
   * - clk_lag1
     - ss_hot
     - 1.2152
     - 1.2152
     - 0.7152
     - 0.000
   * - clk_lag1
     - ff_hot
     - 0.7026
     - 0.7026
     - 0.2026
     - 0.000
   * - clk_lag2
     - tt
     - 0.8974
     - 0.8974
     - 0.3974
     - 0.000
   * - clk_lag2
     - ss_cold
     - 1.1997
     - 1.1997
     - 0.6997
     - 0.000
   * - clk_lag2
     - ss_hot
     - 1.218
     - 1.218
     - 0.718
     - 0.000
   * - clk_lag2
     - ff_hot
     - 0.7036
     - 0.7036
     - 0.2036
     - 0.000
   * - clk_phase1
     - tt
     - 1.7916
     - 1.7916
     - 1.792
     - 0.000
   * - clk_phase1
     - ss_cold
     - 2.3716
     - 2.3716
     - 2.372
     - 0.000
   * - clk_phase1
     - ss_hot
     - 2.4022
     - 2.4022
     - 2.402
     - 0.000
   * - clk_phase1
     - ff_hot
     - 1.4283
     - 1.4283
     - 1.428
     - 0.000
   * - clk_adc_lead
     - tt
     - 1.592
     - 1.592
     - 1.092
     - 0.000
   * - clk_adc_lead
     - ss_cold
     - 2.1315
     - 2.1315
     - 1.631
     - 0.000
   * - clk_adc_lead
     - ss_hot
     - 2.1578
     - 2.1578
     - 1.658
     - 0.000
   * - clk_adc_lead
     - ff_hot
     - 1.2611
     - 1.2611
     - 0.7611
     - 0.000
   * - clk_adc_gap
     - tt
     - 3.0253
     - 3.0253
     - 2.025
     - 0.000
   * - clk_adc_gap
     - ss_cold
     - 4.2363
     - 4.2363
     - 3.236
     - 0.000
   * - clk_adc_gap
     - ss_hot
     - 3.9137
     - 3.9137
     - 2.914
     - 0.000
   * - clk_adc_gap
     - ff_hot
     - 2.3665
     - 2.3665
     - 1.366
     - 0.000
   * - clk_edge
     - tt
     - 0.293164
     - 0.293164
     - 0.2068
     - 0.000
   * - clk_edge
     - ss_cold
     - 0.36783
     - 0.36783
     - 0.1322
     - 0.000
   * - clk_edge
     - ss_hot
     - 0.354305
     - 0.354305
     - 0.1457
     - 0.000
   * - clk_edge
     - ff_hot
     - 0.316939
     - 0.316939
     - 0.1831
     - 0.000
   * - clk_skew
     - tt
     - 0.0755
     - 0.0755
     - 0.2245
     - 0.000
   * - clk_skew
     - ss_cold
     - 0.1632
     - 0.1632
     - 0.1368
     - 0.000
   * - clk_skew
     - ss_hot
     - 0.0783
     - 0.0783
     - 0.2217
     - 0.000
   * - clk_skew
     - ff_hot
     - 0.1416
     - 0.1416
     - 0.1584
     - 0.000
   * - ota_gain
     - tt
     - 66.253
     - 66.253
     - 6.253
     - 0.000
   * - ota_gain
     - ss_cold
     - 66.6923
     - 66.8286
     - 6.692
     - 0.020
   * - ota_gain
     - ss_hot
     - 64.9375
     - 65.0317
     - 4.938
     - 0.019
   * - ota_gain
     - ff_hot
     - 65.49
     - 65.4005
     - 5.49
     - 0.016
   * - ota_slew
     - tt
     - 93.3224
     - 93.3759
     - 43.32
     - 0.001
   * - ota_slew
     - ss_cold
     - 88.9389
     - 89.7851
     - 38.94
     - 0.022
   * - ota_slew
     - ss_hot
     - 78.0375
     - 78.5613
     - 28.04
     - 0.019
   * - ota_slew
     - ff_hot
     - 98.4567
     - 97.9133
     - 48.46
     - 0.011
   * - ota_ugf
     - tt
     - 65.2684
     - 65.2684
     - 10.27
     - 0.000
   * - ota_ugf
     - ss_cold
     - 105.793
     - 106.96
     - 50.79
     - 0.023
   * - ota_ugf
     - ss_hot
     - 58.5218
     - 58.8372
     - 3.522
     - 0.090
   * - ota_ugf
     - ff_hot
     - 59.8485
     - 59.5868
     - 4.849
     - 0.054
   * - ota_settle
     - tt
     - 25.2434
     - 25.2445
     - 14.76
     - 0.000
   * - ota_settle
     - ss_cold
     - 28.1575
     - 28.033
     - 11.84
     - 0.011
   * - ota_settle
     - ss_hot
     - 31.225
     - 31.0931
     - 8.775
     - 0.015
   * - ota_settle
     - ff_hot
     - 24.2327
     - 24.3402
     - 15.77
     - 0.007
   * - pm_ota_hold
     - tt
     - 74.1414
     - 74.1676
     - 29.14
     - 0.001
   * - pm_ota_hold
     - ss_cold
     - 66.0087
     - 65.882
     - 21.01
     - 0.006
   * - pm_ota_hold
     - ss_hot
     - 73.2473
     - 73.1424
     - 28.25
     - 0.004
   * - pm_ota_hold
     - ff_hot
     - 75.7265
     - 75.8791
     - 30.73
     - 0.005
   * - pm_ota2
     - tt
     - 94.8489
     - 91.0862
     - 34.85
     - 0.108 (over a tenth)
   * - pm_ota2
     - ss_cold
     - 109.47
     - 98.4891
     - 49.47
     - 0.222 (over a tenth)
   * - pm_ota2
     - ss_hot
     - 100.669
     - 93.9895
     - 40.67
     - 0.164 (over a tenth)
   * - pm_ota2
     - ff_hot
     - 91.5559
     - 89.6991
     - 31.56
     - 0.059
   * - pm_ota2_hold
     - tt
     - 66.3254
     - 70.1735
     - 21.33
     - 0.180 (over a tenth)
   * - pm_ota2_hold
     - ss_cold
     - 59.1995
     - 62.2781
     - 14.2
     - 0.217 (over a tenth)
   * - pm_ota2_hold
     - ss_hot
     - 67.2081
     - 68.8268
     - 22.21
     - 0.073
   * - pm_ota2_hold
     - ff_hot
     - 67.4469
     - 72.6011
     - 22.45
     - 0.230 (over a tenth)
   * - pm_ota_dc_paths
     - tt
     - 0.0508
     - 0.066
     - 0.9492
     - 0.016
   * - pm_ota_dc_paths
     - ss_cold
     - 0.0041
     - 0.0033
     - 0.9959
     - 0.001
   * - pm_ota_dc_paths
     - ss_hot
     - 0.0057
     - 0.0151
     - 0.9943
     - 0.009
   * - pm_ota_dc_paths
     - ff_hot
     - 0.0024
     - 0.0042
     - 0.9976
     - 0.002
   * - pm_cmfb_hold
     - tt
     - 97.3395
     - 97.0342
     - 52.34
     - 0.006
   * - pm_cmfb_hold
     - ss_cold
     - 86.516
     - 86.381
     - 41.52
     - 0.003
   * - pm_cmfb_hold
     - ss_hot
     - 93.6281
     - 93.4937
     - 48.63
     - 0.003
   * - pm_cmfb_hold
     - ff_hot
     - 94.6333
     - 94.379
     - 49.63
     - 0.005
   * - pm_cmfb2
     - tt
     - 101.611
     - 99.4711
     - 56.61
     - 0.038
   * - pm_cmfb2
     - ss_cold
     - 121.759
     - 118.012
     - 76.76
     - 0.049
   * - pm_cmfb2
     - ss_hot
     - 110.843
     - 106.878
     - 65.84
     - 0.060
   * - pm_cmfb2
     - ff_hot
     - 95.9696
     - 95.1417
     - 50.97
     - 0.016
   * - pm_cmfb2_hold
     - tt
     - 78.3592
     - 82.351
     - 33.36
     - 0.120 (over a tenth)
   * - pm_cmfb2_hold
     - ss_cold
     - 70.6195
     - 81.0655
     - 25.62
     - 0.408 (over a tenth)
   * - pm_cmfb2_hold
     - ss_hot
     - 76.8541
     - 82.8614
     - 31.85
     - 0.189 (over a tenth)
   * - pm_cmfb2_hold
     - ff_hot
     - 76.5464
     - 81.2477
     - 31.55
     - 0.149 (over a tenth)
   * - image_gain (stretch)
     - tt
     - -0.772308
     - -0.804247
     - -25.23
     - missed before
   * - image_gain (stretch)
     - ss_cold
     - -0.876418
     - -0.891226
     - -25.12
     - missed before
   * - image_gain (stretch)
     - ss_hot
     - -0.840733
     - -0.8791
     - -25.16
     - missed before
   * - image_gain (stretch)
     - ff_hot
     - -0.775124
     - -0.808014
     - -25.22
     - missed before

Moves over a tenth of the margin
--------------------------------

Each filter row above now simulates integrator 2 and the bias from their merged extractions, in
place of their schematics with the estimated wiring that cells/integ2.sp carried. The totals of
the extraction (couplings included) are far above those estimates: 342 fF on v2p against 75 fF,
184 fF on s2p against 18 fF, 106 fF on g2p against 5 fF. What was run to explain each move is
named; where no run of its own separated a cause, the entry says so.

- f3db at ff_hot, +0.46 %, and model_f3db at every corner: integ2_dc_gain, k5/k6 closed on
  itself, reads 1.0024 to 1.0045 from the extraction against 0.9995 to 1.0005 from the schematic
  (signoff sim of the integ2 bench, both ways): k6's damping is effectively a little weaker than
  k5's drive, which raises the poles' Q and the transistors' -3 dB frequency by a few tenths of a
  per cent (failure note "Integrator 2's drawn gain moved by couplings into its summing node").
  The model counts units and does not see the couplings, so model_f3db moved by the same amount,
  from +0.13 to +0.56 % to -0.17 to +0.08 %, further inside its 1 % at ff_hot.
- atten_2m5 at tt and ff_hot, +0.8 and +1.0 dB: the attenuation at 2.5 MHz depends on the zeros
  that the unswitched k3 (one unit a side, about 45 fF) sets. Magic's extraction of integrator 2
  couples each input into the summing nodes of the side that k3 feeds from it by 6.2 to 7.9 fF, and
  into the other side's by 2.4 to 3.1 fF: about a tenth more k3 in all. This is the likely cause;
  no run separated it.
- thd, by 2.5 dB worse at ss_cold (-75.5 dBc) and 2.3 to 6.4 dB better at the other corners: the
  harmonics at these levels sit 15 to 25 dB under the limit and move with small changes of the
  summing nodes' capacitance. Not analysed further; the worst corner keeps 15.5 dB of margin.
- noise (stretch), 5 to 15 uVrms lower, now meeting 200 uVrms at tt and ss_cold: the estimate's
  .noise part runs on the extracted netlist, whose OTA devices design/noise.py finds by their
  inner nets. Not analysed further.
- pm_ota2 lower by 4 to 11 degrees (89.7 degrees at worst against 60), pm_ota2_hold and
  pm_cmfb2_hold higher by 3 to 10 degrees: the heavier output (v2p) lowers the integrating-phase
  margin, and the larger capacitance on the OTA's input side lowers the hold-phase loops'
  feedback factor and crossover, which raises their margins. This is the likely cause; no run
  separated it.
