Crossings
=========

The block benches and one short filter record (the attenuation record) were run once
on 2026-12-25 at the crossings below, outside CI, with every drawn block extracted from its layout:

.. code-block:: sh

   signoff sim build/crossings/crossings.toml tg clkgen ota pm_ota pm_cmfb atten --corner ss_cold_lowcap,ff_hot_lowvdd,ff_hot_highcap,ff_cold_lowcap,tt_cold,tt_hot -j 4 --out build/crossings/runs

signoff sim exited with 0.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - passives
   * - ss_cold_lowcap
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ff_hot_lowvdd
     - ff
     - 1.71 V
     - 85 C
     - typical
   * - ff_hot_highcap
     - ff
     - 1.89 V
     - 85 C
     - high
   * - ff_cold_lowcap
     - ff
     - 1.89 V
     - -40 C
     - low
   * - tt_cold
     - tt
     - 1.8 V
     - -40 C
     - typical
   * - tt_hot
     - tt
     - 1.8 V
     - 85 C
     - typical

Every figure, by row and crossing, as signoff sim wrote it to values.csv:

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - ss_cold_lowcap
     - ff_hot_lowvdd
     - ff_hot_highcap
     - ff_cold_lowcap
     - tt_cold
     - tt_hot
   * - atten_2m5
     - dB
     - 34.928
     - 34.863
     - 34.677
     - 35.109
     - 34.829
     - 34.855
   * - pm_ota
     - deg
     - 85.749
     - 88.013
     - 88.406
     - 86.727
     - 87.907
     - 88.02
   * - pm_cmfb
     - deg
     - 107.97
     - 98.114
     - 97.672
     - 95.715
     - 100.43
     - 98.631
   * - tg_ron
     - ohm
     - 2143.3
     - 883.17
     - 678.96
     - 651.78
     - 999.82
     - 958.35
   * - clk_gap12
     - ns
     - 2.2852
     - 2.3329
     - 2.7844
     - 1.8422
     - 2.4647
     - 2.3524
   * - clk_gap21
     - ns
     - 2.3152
     - 2.36
     - 2.814
     - 1.871
     - 2.5044
     - 2.3744
   * - clk_gap12b
     - ns
     - 1.9211
     - 1.9152
     - 2.3501
     - 1.5449
     - 2.133
     - 1.9621
   * - clk_gap21b
     - ns
     - 1.9704
     - 1.9482
     - 2.3832
     - 1.5804
     - 2.1867
     - 1.9936
   * - clk_lag1
     - ns
     - 1.0202
     - 1.195
     - 1.3625
     - 0.834
     - 1.119
     - 1.1751
   * - clk_lag2
     - ns
     - 1.029
     - 1.1998
     - 1.3663
     - 0.8375
     - 1.1249
     - 1.1807
   * - clk_phase1
     - ns
     - 1.8539
     - 2.1996
     - 2.5204
     - 1.5192
     - 2.0206
     - 2.1486
   * - clk_adc_lead
     - ns
     - 1.5623
     - 1.9731
     - 2.3188
     - 1.3239
     - 1.7851
     - 1.9073
   * - clk_adc_gap
     - ns
     - 3.3915
     - 3.582
     - 4.1957
     - 2.7245
     - 3.6602
     - 3.587
   * - clk_edge
     - ns
     - 0.3763
     - 0.38514
     - 0.38392
     - 0.26899
     - 0.30317
     - 0.34605
   * - clk_skew
     - ns
     - 0.2524
     - 0.2643
     - 0.2858
     - 0.1713
     - 0.212
     - 0.2163
   * - ota_gain
     - dB
     - 66.829
     - 64.271
     - 65.405
     - 66.93
     - 66.938
     - 65.281
   * - ota_slew
     - V/us
     - 109.32
     - 86.829
     - 82.315
     - 110.44
     - 99.709
     - 87.973
   * - ota_ugf
     - MHz
     - 98.462
     - 56.971
     - 55.79
     - 76.258
     - 75.859
     - 57.871
   * - ota_settle
     - ns
     - 22.904
     - 27.256
     - 28.505
     - 20.682
     - 23.257
     - 27.16
   * - pm_ota_hold
     - deg
     - 62.907
     - 75.823
     - 77.96
     - 74.985
     - 73.037
     - 75.042
   * - pm_ota2
     - deg
     - 94.786
     - 90.765
     - 90.576
     - 89.56
     - 91.431
     - 90.962
   * - pm_ota2_hold
     - deg
     - 60.401
     - 72.086
     - 73.56
     - 71.461
     - 68.915
     - 71.262
   * - pm_ota_dc_paths
     - deg
     - 0.0386
     - 0.0034
     - 0.0009
     - 0.0003
     - 0.0033
     - 0.0039
   * - pm_cmfb_hold
     - deg
     - 86.746
     - 97.339
     - 98.538
     - 94.428
     - 96.57
     - 97.333
   * - pm_cmfb2
     - deg
     - 112.52
     - 98.013
     - 96.948
     - 94.99
     - 100.5
     - 98.712
   * - pm_cmfb2_hold
     - deg
     - 80.149
     - 82.651
     - 83.186
     - 81.481
     - 82.508
     - 82.746
   * - image_gain
     - dB
     - -0.83717
     - -0.82576
     - -0.82826
     - -0.76389
     - -0.78632
     - -0.82801

The verdict of each row over the crossings, as signoff sim wrote it to table.md. signoff
sim is not a sign-off, so it says "on the schematic" of every row; its log names the
blocks simulated as schematics (tg, ota, cmfb), so every other block
ran as its extraction:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | attenuation at 2.5 MHz (minus the gain in dB), every corner, whole filter on transistors | at least 26 | 34.677 | dB | ff_hot_highcap | 34.677 | 35.109 | met |
   | OTA phase margin in its integrator feedback, switches held in the integrating phase, every corner, on the extracted core once it is drawn | at least 60 | 85.749 | deg | ss_cold_lowcap | 85.749 | 88.406 | met on the schematic |
   | common-mode feedback loop phase margin, switches held in the integrating phase, every corner, on the extracted core once it is drawn | at least 45 | 95.715 | deg | ff_cold_lowcap | 95.715 | 107.97 | met on the schematic |
   | highest on-resistance of one transmission gate with its channel from 0.5 to 1.2 V; the settling of the largest branch (17 units on two gates) is budgeted for 2.5 kohm | at most 2500 | 2143.3 | ohm | ss_cold_lowcap | 651.78 | 2143.3 | met on the schematic |
   | non-overlap from p1d falling to p2 rising at the switch gates | at least 1 | 1.8422 | ns | ff_cold_lowcap | 1.8422 | 2.7844 | met |
   | non-overlap from p2d falling to p1 rising at the switch gates | at least 1 | 1.871 | ns | ff_cold_lowcap | 1.871 | 2.814 | met |
   | non-overlap from p1db rising to p2b falling at the switch gates | at least 1 | 1.5449 | ns | ff_cold_lowcap | 1.5449 | 2.3501 | met |
   | non-overlap from p2db rising to p1b falling at the switch gates | at least 1 | 1.5804 | ns | ff_cold_lowcap | 1.5804 | 2.3832 | met |
   | p1d falls this long after p1, so the summing-node switches open first | at least 0.5, at most 2 | 0.834 | ns | ff_cold_lowcap | 0.834 | 1.3625 | met |
   | p2d falls this long after p2 | at least 0.5, at most 2 | 0.8375 | ns | ff_cold_lowcap | 0.8375 | 1.3663 | met |
   | p1 falls this long after clk falls, so phi1 runs while clk is high and the output is valid at the falling edge of clk | at least 0, at most 5 | 1.5192 | ns | ff_cold_lowcap | 1.5192 | 2.5204 | met |
   | pa falls this long before p1, so the ADC holds its sample before integrator 2's summing-node gates open | at least 0.5 | 1.3239 | ns | ff_cold_lowcap | 1.3239 | 2.3188 | met |
   | non-overlap between pa, the ADC's sampling phase, and p2, its reset phase | at least 1 | 2.7245 | ns | ff_cold_lowcap | 2.7245 | 4.1957 | met |
   | slowest 10 to 90 % edge of the ten phases at the switch gates | at most 0.5 | 0.38514 | ns | ff_hot_lowvdd | 0.26899 | 0.38514 | met |
   | largest crossing difference between a phase and its complement | at most 0.3 | 0.2858 | ns | ff_hot_highcap | 0.1713 | 0.2858 | met |
   | open-loop differential DC gain of the OTA with its bias and CMFB | at least 60 | 64.271 | dB | ff_hot_lowvdd | 64.271 | 66.938 | met on the schematic |
   | differential slew rate into the integrating-phase load of integrator 2 | at least 50 | 82.315 | V/us | ff_hot_highcap | 82.315 | 110.44 | met on the schematic |
   | unity-gain frequency of the OTA's differential loop gain in the integrating-phase network of integrator 2 (feedback factor near 0.5) | at least 55 | 55.79 | MHz | ff_hot_highcap | 55.79 | 98.462 | met on the schematic |
   | settling to 0.1 % of a 1 V differential step in the integrating-phase network of integrator 2 | at most 40 | 28.505 | ns | ff_hot_highcap | 20.682 | 28.505 | met on the schematic |
   | OTA phase margin of integrator 1 in its sampling phase (S shorted to G), larger feedback factor and lighter load | at least 45 | 62.907 | deg | ss_cold_lowcap | 62.907 | 77.96 | met on the schematic |
   | OTA phase margin of integrator 2 in its integrating phase | at least 60 | 89.56 | deg | ff_cold_lowcap | 89.56 | 94.786 | met on the schematic |
   | OTA phase margin of integrator 2 in its sampling phase | at least 45 | 60.401 | deg | ss_cold_lowcap | 60.401 | 73.56 | met on the schematic |
   | change of the integrator 1 margin when the bench's DC paths are made ten times weaker | at most 1 | 0.0386 | deg | ss_cold_lowcap | 0.0003 | 0.0386 | met on the schematic |
   | common-mode loop margin of integrator 1 in its sampling phase, refresh capacitors across the sense capacitors | at least 45 | 86.746 | deg | ss_cold_lowcap | 86.746 | 98.538 | met on the schematic |
   | common-mode loop margin of integrator 2 in its integrating phase | at least 45 | 94.99 | deg | ff_cold_lowcap | 94.99 | 112.52 | met on the schematic |
   | common-mode loop margin of integrator 2 in its sampling phase | at least 45 | 80.149 | deg | ss_cold_lowcap | 80.149 | 83.186 | met on the schematic |
   | gain from an input tone at 9.6875 MHz to its image at 312.5 kHz; the sampled filter cannot reject it, so the continuous-time pre-filter must | at most -26 | -0.76389 | dB | ff_cold_lowcap | -0.83717 | -0.76389 | missed (stretch) |

What failed
-----------

- image_gain: missed (stretch), from -0.83717 to -0.76389 dB over the crossings
