# gleam-biquad datasheet

gleam-biquad is a fully differential switched-capacitor second-order Butterworth lowpass on
sky130A: -3 dB at 500 kHz, sampled at 10 MHz, for the receive path of a wireline transceiver ahead
of its line ADC. Ratios of identical MIM units set its response; both integrators use correlated
double sampling (CDS), which stores each OTA's offset, flicker noise and most of its finite-gain
error in one phase and subtracts it in the next. It needs no trim.

Every figure here comes from one run, named on each table and plot: `bash .ci/run` on a fresh
clone of 25b35eb with an empty HOME (2026-12-25, 8 cores, nothing else running), whose sign-off
ended SIGNOFF PASS for the filter, integrator 1, integrator 2 and the bias, and from the model
with the parameters that this run's model bench took from its block benches at each corner.
Every filter row simulates integrators 1 and 2 and the bias from their layouts. The CI run took
175.7 CPU minutes by tools/runtimes.py, over the 150 that the specification allows:
signoff/pending keeps this open (ci_cpu).

## Pins

| pin | direction | description |
|---|---|---|
| vinp, vinn | in | differential input, common mode at vcm, driven through about 100 ohm a side |
| voutp, voutn | out | differential output, valid at the end of phi1 |
| clk | in | 10 MHz sample clock; phi1 runs while clk is high |
| pd | in | power-down, asserted high; tie low for normal operation |
| pa, pab | out | the ADC's sampling phase and its complement |
| p1, p1b, p2, p2b | out | the early phases and their complements, for the ADC's sampling network |
| ibias | in | 10 uA sunk from this pin |
| vcm | in | common-mode reference at vdd/2, from a low impedance (50 ohm in the benches) |
| vdd, vss | supply | 1.71 to 1.89 V |

**The ADC samples on the falling edge of pa.** Integrator 2's summing-node gates open on the fall
of p1, and the output steps then, so the ADC's sample must be taken before: at least 0.5 ns before
at every corner (row clk_adc_lead). The benches' ADC network (1 pF a side) samples on the
capacitor's bottom plate, whose gate to vcm is driven by pa and pab; the top plate's gate to the
output is driven by p1 and p1b, and p2 and p2b reset both plates to vcm. pa falls at least 1 ns
before p2 rises (row clk_adc_gap).

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| clock | 10 MHz, 50 % duty, edges of 0.2 ns or so |
| bias | 10 uA sunk from ibias |
| input | differential, common mode at vcm; 1 Vpp differential output for the THD row |
| output load | the ADC's sampling network, 1 pF a side |

The corners of every row: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C), ss_hot (ss, 1.71 V,
85 C) and ff_hot (ff, 1.89 V, 85 C), with the capacitors and resistors of the same corner.
The crossings outside these corners (ff at 85 C and 1.71 V, ss with low capacitors, ff with high
ones, and ff at -40 C and 1.89 V with low resistors and capacitors, where the clock generator's RC
delays are shortest) are in doc/crossings.rst.

## Power-down

Drive pd high to power the filter down between bursts. Every block then holds a fixed state and
draws only leakage:

| block | state with pd high |
|---|---|
| clock generator | clk is stopped at its first gate, a nand with pd's complement, so the phases hold phi2: p2 and p2d high, p1, p1d and pa low |
| bias | a transmission gate cuts the ibias pin from the mirror's diode and the pin is clamped to vss, so your 10 uA sink draws from vss; the diode's gate goes to vdd and each bias line to the rail that turns its devices off |
| OTAs and CMFBs | off with their bias |
| outputs | each OTA output is clamped to vcm and each cmc to vss inside its integrator, so the outputs sit near vcm |
| summing nodes and CDS capacitors | floating; they drift by leakage, and nothing relies on their charge |

The clock may keep running at its pin, and the input may carry signal. Held, the ADC network's
reset stays on through p2. Drive pd low to wake the filter. Your ADC should discard the samples of
the first wake-up time, given below.

Rows pd_current, pd_current_ff_hot and wake_us in the table below hold the current and the
wake-up time at every corner.

![Wake-up](plots/wake.png)

## Images and the pre-filter

The filter samples its input at 10 MHz, so a tone near a multiple of 10 MHz folds into the
passband with little loss. Row image_gain, a stretch row of the project's own that gates
nothing, prints the gain from 9.6875 MHz at the input to 312.5 kHz at the output: -0.89 to
-0.80 dB over the corners on transistors. The model, which samples ideally, gives -0.60 dB for
tones at 9.6875, 10.3125, 19.6875 and 20.3125 MHz (doc/model_records.rst). A user needs a continuous-time lowpass ahead of the
filter. A second-order Butterworth at 2 MHz gives 27.4 dB at 9.6875 MHz, 27.1 dB at 9.5 MHz and
39.6 dB at 19.5 MHz, and costs 0.017 dB at 500 kHz; this follows from
|H|^2 = 1 / (1 + (f / 2 MHz)^4) and was not simulated here. With it, an image near 10 MHz comes out
about 28 dB below the tone that makes it.

## Figures

Every row of the specification and of the project, over the four corners, from the sign-off run
named above. The source column says what each row simulated: "extracted integ1, integ2, bias"
is the whole filter on transistors with those three blocks extracted from their layouts, the
clock generator as its schematic and the wiring between the blocks as estimated in
cells/biquad.sp; "extracted bias" is a block bench with the bias extracted; "schematic" is a block bench on its schematic; "model" is the real-number model. The
offset row is the mean minus and plus three sigma of 30 fixed-seed mismatch samples at tt. The
noise row is an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis.

<!-- results: written by tools/results_table.py from a sign-off run; do not edit -->

Run: `bash .ci/run` on a fresh clone of 25b35eb with an empty HOME, 2026-12-25, 8 cores and nothing else running: SIGNOFF PASS for all four configurations; 168.9 CPU minutes for this configuration, 4.4 for integ1, 2.4 for integ2 and 0.0 for bias, 27 min 48 s wall

| row | limit | unit | tt | least | greatest | corners | source | status |
|---|---|---|---|---|---|---|---|---|
| f3db_tt | 485 to 515 | kHz | 499.57 | 499.57 | 499.57 | tt | extracted integ1, integ2, bias | met on the schematic |
| f3db | 485 to 515 | kHz | 499.57 | 499.23 | 499.6 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| gain_50k | -0.1 to 0.1 | dB | -0.015139 | -0.019151 | -0.015139 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| thd | at most -60 | dBc | -78.314 | -84.78 | -75.514 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| atten_2m5 | at least 26 | dB | 34.881 | 34.535 | 35.09 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| offset | -3 to 3 | mV |  | -1.6257 | 1.3928 | tt, 3sigma of 30 samples | extracted integ1, integ2, bias | met on the schematic |
| pm_ota | at least 60 | deg | 87.953 | 87.051 | 90.115 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| pm_cmfb | at least 45 | deg | 99.427 | 95.443 | 113.28 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| power | at most 4.5 | mW | 2.8774 | 2.8774 | 2.8774 | tt | extracted integ1, integ2, bias | met on the schematic |
| startup | at most 10 | us | 2.5611 | 2.4609 | 2.7614 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| model_f3db | -1 to 1 | % | -0.17072 | -0.17072 | 0.077229 | ff_hot ss_cold ss_hot tt | model against extracted integ1, integ2, bias | met on the schematic |
| noise | at most 200 | uVrms | 196.32 | 183.07 | 223.79 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | missed on the schematic (stretch) |
| model_fc | 485 to 515 | kHz | 499.27 | 499.27 | 499.27 | ff_hot ss_cold ss_hot tt | model | met on the schematic |
| tg_ron | at most 2500 | ohm | 962.47 | 678.96 | 2143.3 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_gap12 | at least 1 | ns | 2.1206 | 1.6633 | 3.0241 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_gap21 | at least 1 | ns | 2.1158 | 1.6581 | 3.0193 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_gap12b | at least 1 | ns | 1.7769 | 1.3038 | 2.639 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_gap21b | at least 1 | ns | 1.7944 | 1.3108 | 2.6734 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_lag1 | 0.5 to 2 | ns | 0.896 | 0.7026 | 1.2152 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_lag2 | 0.5 to 2 | ns | 0.8974 | 0.7036 | 1.218 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_phase1 | 0 to 5 | ns | 1.7916 | 1.4283 | 2.4022 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_adc_lead | at least 0.5 | ns | 1.592 | 1.2611 | 2.1578 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_adc_gap | at least 1 | ns | 3.0253 | 2.3665 | 4.2363 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_edge | at most 0.5 | ns | 0.29316 | 0.29316 | 0.36783 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_skew | at most 0.3 | ns | 0.0755 | 0.0755 | 0.1632 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| ota_gain | at least 60 | dB | 66.253 | 65.032 | 66.829 | ff_hot ss_cold ss_hot tt | extracted bias | met on the schematic |
| ota_slew | at least 50 | V/us | 93.376 | 78.561 | 97.913 | ff_hot ss_cold ss_hot tt | extracted bias | met on the schematic |
| ota_ugf | at least 55 | MHz | 65.268 | 58.837 | 106.96 | ff_hot ss_cold ss_hot tt | extracted bias | met on the schematic |
| ota_settle | at most 40 | ns | 25.244 | 24.34 | 31.093 | ff_hot ss_cold ss_hot tt | extracted bias | met on the schematic |
| pm_ota_hold | at least 45 | deg | 74.168 | 65.882 | 75.879 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| pm_ota2 | at least 60 | deg | 91.086 | 89.699 | 98.489 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| pm_ota2_hold | at least 45 | deg | 70.174 | 62.278 | 72.601 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| pm_ota_dc_paths | at most 1 | deg | 0.066 | 0.0033 | 0.066 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| pm_cmfb_hold | at least 45 | deg | 97.034 | 86.381 | 97.034 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| pm_cmfb2 | at least 45 | deg | 99.471 | 95.142 | 118.01 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| pm_cmfb2_hold | at least 45 | deg | 82.351 | 81.066 | 82.861 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met on the schematic |
| image_gain | at most -26 | dB | -0.80425 | -0.89123 | -0.80425 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | missed on the schematic (stretch) |

Verdict: SIGNOFF PASS gleam_biquad: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

<!-- results end -->

The status column is signoff's, which says "on the schematic" of every row of this configuration
(kind models) whatever it simulated; the source column says what was simulated. The 30 offset
samples have a mean of -0.116 mV and a sigma of 0.503 mV. The noise estimate, 183.1 to
223.8 uVrms from 1 kHz to 500 kHz, counts the kT/C samples of each capacitor per phase and misses
its stretch limit of 200 uVrms at ss_hot and ff_hot. The model bench's short transistor record
gives fc 498.88 to 500.13 kHz by its fit, against 499.23 to 499.60 kHz from the f3db record, and
the model 499.27 kHz at every corner: within -0.17 to +0.08 % of the transistors' fit (row
model_f3db). doc/layout_compare.rst compares every row with the run before integrator 2 and the
bias were drawn.

## Curves

The magnitude response shows the model's lines at every corner, which lie on one another, and the
points of the f3db and atten records on transistors at every corner. The THD spectrum is the
thd record's output at the corner with the highest THD, the histogram the 30 offset samples, and
start-up the sampled output after a 1 us supply ramp with 0.2 V at the input. The wake-up plot
(section "Power-down") shows how far each sample lies from the settled tone after the fall of pd.
The layouts are integrator 1 (215.5 x 122.8 um), integrator 2 (179.1 x 119.8 um), the bias
(53.0 x 85.2 um) and the clock generator (56.8 x 37.9 um) as `make gds` draws them
(tools/layout_png.py); every filter row simulates the four from their extractions. The plots are written by tools/model_records.py and tools/datasheet_plots.py
(`make datasheet RUN="..."`).

![Magnitude response](plots/response.png)

![THD spectrum](plots/thd_spectrum.png)

![Offset histogram](plots/offset_histogram.png)

![Start-up](plots/startup.png)

![Integrator 1 layout](integ1_layout.png)

![Integrator 2 layout](integ2_layout.png)

![Bias layout](bias_layout.png)

![Clock generator layout](clkgen_layout.png)

## Records on the model

doc/model_records.rst holds the records too long for CI, run on the model with the parameters of
the CI run of 25b35eb (`make model-records`):

- the response from 1 kHz to 5 MHz: fc 499.24 to 499.25 kHz and -33.85 dB at 2.5 MHz over the
  corners (fc from the model's response to a 1 mV impulse, 0.02 kHz below the model bench's fit
  of its step record); tones near 10 and 20 MHz come out at -0.60 dB, as above;
- THD against amplitude at 117.1875 kHz: the model's only nonlinearity is the OTA's slew limit,
  which does not act there up to 4 Vpp (every harmonic below -200 dBc), so the distortion of the
  filter is the transistors' thd row, -75.5 dBc at worst;
- 1,000 draws of unit mismatch at tt: fc sigma 0.158 kHz, 3 sigma 0.095 % (the error budget
  predicts 0.131 %, doc/mismatch.rst), and a 50 kHz gain sigma of 0.0019 dB;
- two filters in cascade, the fourth-order channel filter: -3 dB at 402.4 kHz and -67.7 dB at
  2.5 MHz.
