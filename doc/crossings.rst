Crossings
=========

The block benches and one short filter record (the attenuation record) were run once
on 2026-12-25 at the crossings below, outside CI, with integrator 1 extracted from its layout:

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
     - 34.013
     - 34.048
     - 33.981
     - 34.149
     - 34.054
     - 34.049
   * - pm_ota
     - deg
     - 84.861
     - 87.611
     - 88.105
     - 86.251
     - 87.451
     - 87.624
   * - pm_cmfb
     - deg
     - 108.28
     - 98.14
     - 97.735
     - 95.647
     - 100.52
     - 98.719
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
     - 2.0219
     - 2.0916
     - 2.5164
     - 1.6305
     - 2.2017
     - 2.1078
   * - clk_gap21
     - ns
     - 2.0135
     - 2.0867
     - 2.5094
     - 1.6305
     - 2.2032
     - 2.098
   * - clk_gap12b
     - ns
     - 1.6714
     - 1.6852
     - 2.0952
     - 1.33
     - 1.8789
     - 1.7319
   * - clk_gap21b
     - ns
     - 1.6948
     - 1.6965
     - 2.1025
     - 1.3445
     - 1.9056
     - 1.7421
   * - clk_lag1
     - ns
     - 0.781
     - 0.9472
     - 1.1043
     - 0.6444
     - 0.8802
     - 0.9303
   * - clk_lag2
     - ns
     - 0.7837
     - 0.9487
     - 1.1063
     - 0.6445
     - 0.8821
     - 0.9317
   * - clk_phase1
     - ns
     - 1.5876
     - 1.9112
     - 2.2173
     - 1.297
     - 1.7563
     - 1.8672
   * - clk_adc_lead
     - ns
     - 1.3468
     - 1.7225
     - 2.0499
     - 1.1341
     - 1.5594
     - 1.6645
   * - clk_adc_gap
     - ns
     - 2.8155
     - 3.0417
     - 3.6184
     - 2.2801
     - 3.0954
     - 3.0426
   * - clk_edge
     - ns
     - 0.34604
     - 0.35794
     - 0.35829
     - 0.24351
     - 0.27804
     - 0.3226
   * - clk_skew
     - ns
     - 0.1525
     - 0.1478
     - 0.1521
     - 0.0675
     - 0.0965
     - 0.1086
   * - ota_gain
     - dB
     - 66.692
     - 64.358
     - 65.49
     - 67.058
     - 66.938
     - 65.28
   * - ota_slew
     - V/us
     - 108.36
     - 87.388
     - 82.842
     - 111.11
     - 99.662
     - 87.965
   * - ota_ugf
     - MHz
     - 97.689
     - 57.295
     - 56.074
     - 76.698
     - 75.867
     - 57.892
   * - ota_settle
     - ns
     - 23.009
     - 27.108
     - 28.36
     - 20.578
     - 23.256
     - 27.15
   * - pm_ota_hold
     - deg
     - 63.023
     - 75.707
     - 77.856
     - 74.792
     - 73.017
     - 75.023
   * - pm_ota2
     - deg
     - 104.32
     - 93.924
     - 93.203
     - 91.469
     - 95.782
     - 94.448
   * - pm_ota2_hold
     - deg
     - 54.553
     - 68.521
     - 70.937
     - 65.857
     - 65.023
     - 67.674
   * - pm_ota_dc_paths
     - deg
     - 0.003
     - 0.0033
     - 0.0031
     - 0.0022
     - 0.0019
     - 0.0037
   * - pm_cmfb_hold
     - deg
     - 86.549
     - 97.567
     - 98.826
     - 94.655
     - 96.664
     - 97.509
   * - pm_cmfb2
     - deg
     - 117.26
     - 100.23
     - 98.499
     - 96.049
     - 103.32
     - 101.04
   * - pm_cmfb2_hold
     - deg
     - 69.708
     - 78.772
     - 80.265
     - 76.479
     - 77.641
     - 78.656
   * - image_gain
     - dB
     - -0.82092
     - -0.79138
     - -0.7952
     - -0.7357
     - -0.76119
     - -0.78611

The verdict of each row over the crossings, as signoff sim wrote it to table.md. signoff
sim is not a sign-off, so it says "on the schematic" of every row; its log names the
blocks simulated as schematics (tg, clkgen, bias, ota, cmfb), so integrator 1 ran
as its extraction:

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | attenuation at 2.5 MHz (minus the gain in dB), every corner, whole filter on transistors | at least 26 | 33.981 | dB | ff_hot_highcap | 33.981 | 34.149 | met on the schematic |
   | OTA phase margin in its integrator feedback, switches held in the integrating phase, every corner, on the extracted core once it is drawn | at least 60 | 84.861 | deg | ss_cold_lowcap | 84.861 | 88.105 | met on the schematic |
   | common-mode feedback loop phase margin, switches held in the integrating phase, every corner, on the extracted core once it is drawn | at least 45 | 95.647 | deg | ff_cold_lowcap | 95.647 | 108.28 | met on the schematic |
   | highest on-resistance of one transmission gate with its channel from 0.5 to 1.2 V; the settling of the largest branch (17 units on two gates) is budgeted for 2.5 kohm | at most 2500 | 2143.3 | ohm | ss_cold_lowcap | 651.78 | 2143.3 | met on the schematic |
   | non-overlap from p1d falling to p2 rising at the switch gates | at least 1 | 1.6305 | ns | ff_cold_lowcap | 1.6305 | 2.5164 | met on the schematic |
   | non-overlap from p2d falling to p1 rising at the switch gates | at least 1 | 1.6305 | ns | ff_cold_lowcap | 1.6305 | 2.5094 | met on the schematic |
   | non-overlap from p1db rising to p2b falling at the switch gates | at least 1 | 1.33 | ns | ff_cold_lowcap | 1.33 | 2.0952 | met on the schematic |
   | non-overlap from p2db rising to p1b falling at the switch gates | at least 1 | 1.3445 | ns | ff_cold_lowcap | 1.3445 | 2.1025 | met on the schematic |
   | p1d falls this long after p1, so the summing-node switches open first | at least 0.5, at most 2 | 0.6444 | ns | ff_cold_lowcap | 0.6444 | 1.1043 | met on the schematic |
   | p2d falls this long after p2 | at least 0.5, at most 2 | 0.6445 | ns | ff_cold_lowcap | 0.6445 | 1.1063 | met on the schematic |
   | p1 falls this long after clk falls, so phi1 runs while clk is high and the output is valid at the falling edge of clk | at least 0, at most 5 | 1.297 | ns | ff_cold_lowcap | 1.297 | 2.2173 | met on the schematic |
   | pa falls this long before p1, so the ADC holds its sample before integrator 2's summing-node gates open | at least 0.5 | 1.1341 | ns | ff_cold_lowcap | 1.1341 | 2.0499 | met on the schematic |
   | non-overlap between pa, the ADC's sampling phase, and p2, its reset phase | at least 1 | 2.2801 | ns | ff_cold_lowcap | 2.2801 | 3.6184 | met on the schematic |
   | slowest 10 to 90 % edge of the ten phases at the switch gates | at most 0.5 | 0.35829 | ns | ff_hot_highcap | 0.24351 | 0.35829 | met on the schematic |
   | largest crossing difference between a phase and its complement | at most 0.3 | 0.1525 | ns | ss_cold_lowcap | 0.0675 | 0.1525 | met on the schematic |
   | open-loop differential DC gain of the OTA with its bias and CMFB | at least 60 | 64.358 | dB | ff_hot_lowvdd | 64.358 | 67.058 | met on the schematic |
   | differential slew rate into the integrating-phase load of integrator 2 | at least 50 | 82.842 | V/us | ff_hot_highcap | 82.842 | 111.11 | met on the schematic |
   | unity-gain frequency of the OTA's differential loop gain in the integrating-phase network of integrator 2 (feedback factor near 0.5) | at least 55 | 56.074 | MHz | ff_hot_highcap | 56.074 | 97.689 | met on the schematic |
   | settling to 0.1 % of a 1 V differential step in the integrating-phase network of integrator 2 | at most 40 | 28.36 | ns | ff_hot_highcap | 20.578 | 28.36 | met on the schematic |
   | OTA phase margin of integrator 1 in its sampling phase (S shorted to G), larger feedback factor and lighter load | at least 45 | 63.023 | deg | ss_cold_lowcap | 63.023 | 77.856 | met on the schematic |
   | OTA phase margin of integrator 2 in its integrating phase | at least 60 | 91.469 | deg | ff_cold_lowcap | 91.469 | 104.32 | met on the schematic |
   | OTA phase margin of integrator 2 in its sampling phase | at least 45 | 54.553 | deg | ss_cold_lowcap | 54.553 | 70.937 | met on the schematic |
   | change of the integrator 1 margin when the bench's DC paths are made ten times weaker | at most 1 | 0.0037 | deg | tt_hot | 0.0019 | 0.0037 | met on the schematic |
   | common-mode loop margin of integrator 1 in its sampling phase, refresh capacitors across the sense capacitors | at least 45 | 86.549 | deg | ss_cold_lowcap | 86.549 | 98.826 | met on the schematic |
   | common-mode loop margin of integrator 2 in its integrating phase | at least 45 | 96.049 | deg | ff_cold_lowcap | 96.049 | 117.26 | met on the schematic |
   | common-mode loop margin of integrator 2 in its sampling phase | at least 45 | 69.708 | deg | ss_cold_lowcap | 69.708 | 80.265 | met on the schematic |
   | gain from an input tone at 9.6875 MHz to its image at 312.5 kHz; the sampled filter cannot reject it, so the continuous-time pre-filter must | at most -26 | -0.7357 | dB | ff_cold_lowcap | -0.82092 | -0.7357 | missed on the schematic (stretch) |

What failed
-----------

- image_gain: missed on the schematic (stretch), from -0.82092 to -0.7357 dB over the crossings
