# gleam-biquad datasheet

gleam-biquad is a fully differential switched-capacitor second-order Butterworth lowpass on
sky130A: -3 dB at 500 kHz, sampled at 10 MHz, for the receive path of a wireline transceiver ahead
of its line ADC. Ratios of identical MIM units set its response; both integrators use correlated
double sampling (CDS), which stores each OTA's offset, flicker noise and most of its finite-gain
error in one phase and subtracts it in the next. It needs no trim.

Every figure here comes from one run, named on each table and plot: `bash .ci/run` on a fresh
clone of b2f07ff with an empty HOME (2026-12-26, 8 cores, nothing else running), whose sign-off
ended SIGNOFF PASS for the filter, integrator 1, integrator 2, the bias and the clock generator,
and from the model with the parameters that this run's model bench took from its block benches
at each corner. Every filter row simulates integrators 1 and 2, the bias and the clock generator
from their layouts. The CI run took 297.7 CPU minutes by tools/runtimes.py, twice the 150 that
the specification allows, on a machine that ran every bench about twice as slowly as the runs
before it. Eleven runs of the same circuits on the earlier machines took 142.2 to 165.6 and came
within the 150 in eight (row ci_cpu in signoff/pending).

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

The clock may keep running at its pin, and the input may carry signal. While the filter is held,
p2 stays high and pa low, so an ADC network like the benches' stays in its reset. Drive pd low to
wake the filter, and discard the samples of the first wake-up time given below. pd is not
synchronised to the clock and may fall at any instant; the rows' bench releases it in phi2.

A release in phi1 was run on scratch copies of eff7a19, outside the sign-off's rows. The wake-up
bench at tt, with pd falling at 0.53 us (mid phi1) and at 0.555 us (5 ns before clk falls), woke
in 2.23 and 2.21 us, against 2.26 us for its release in phi2 (signoff sim of that bench with the
release moved). The extracted clock generator on its own bench's loads, with pd falling at 20
instants 5 ns apart through one clock period at tt, ss_cold and ff_hot, never had p1 and p2 past
mid-rail at once, nor p1d and p2d, p1 and p2d, p2 and p1d, or the complements' pairs. A release in
phi1 gives a first p1 that ends with clk's fall: at ff_hot a release 5 ns before that fall gives a
p1 of 1.5 ns, at tt and ss_cold none.

The figures below come from the run named above (benches/wake.sp at each corner). The bench
holds the filter in power-down with the clock running at its pin and a 500 kHz tone of 1 Vpp
differential at the input, starting with the floating summing nodes at vss, as a long power-down
leaves them, and 1 pF of pad on ibias. The held supply current is read over the quiet part of
each clock half, clear of the edges. pd falls at 0.5 us, and the wake-up time runs until the
sampled output stays within 3 mV of the tone that a fit over the samples from 5 us after the fall
gives, and both common modes within 25 mV of vcm.

| quantity | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| supply current held, pd high (nA) | 13.7 | 0.85 | 32.4 | 2,660 | 1,000 at tt, ss_cold and ss_hot (pd_current) |
| the same as a share of the running current (%) | 0.0009 | 0.00005 | 0.0020 | 0.163 | 1 at ff_hot (pd_current_ff_hot) |
| running supply current (mA) | 1.60 | 1.58 | 1.60 | 1.63 | |
| current into the vcm pin, held (nA) | 0.04 | 0.61 | 0.91 | 1.96 | |
| held outputs from vcm, voutp and voutn (mV) | -0.75, +0.79 | -4.09, +4.26 | -2.41, +2.55 | -0.13, +0.18 | |
| wake-up time (us) | 2.26 | 3.16 | 2.26 | 2.46 | 5 (wake_us) |

The held current is the whole filter's subthreshold leakage. The bias alone takes 0.11 uA of it at
ff_hot, 83 nA of that through the series gate's pmos (the extracted bias with one OTA on a scratch
deck, pd high, simulated while the bias was drawn).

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
named above. The source column says what each row simulated: "extracted integ1, integ2, bias,
clkgen" is the whole filter on transistors with those four blocks extracted from their layouts
and the wiring between the blocks as estimated in cells/biquad.sp (the loop and noise benches
hold the phases from sources, so they name no clkgen); "extracted clkgen" and "extracted bias"
are block benches with that block extracted; "schematic" is a block bench on its schematic;
"model" is the real-number model. The status column is signoff's, which says "on the schematic"
where the bench also holds a cell with no layout of its own or the figure comes from the model
bench. The offset row is the mean minus and plus three sigma of 30 fixed-seed mismatch samples
at tt. The noise row is an estimate from .noise plus kT/C, because ngspice has no periodic noise
analysis.

<!-- results: written by tools/results_table.py from a sign-off run; do not edit -->

Run: `bash .ci/run` on a fresh clone of b2f07ff with an empty HOME, 2026-12-26, 8 cores and nothing else running: SIGNOFF PASS for all five configurations; 287.0 CPU minutes for this configuration, 3.0 for clkgen, 4.7 for integ1, 3.0 for integ2 and 0.0 for bias (297.7 in all), 45 min 17 s wall, on a machine that ran every bench about twice as slowly as the runs before it

| row | limit | unit | tt | least | greatest | corners | source | status |
|---|---|---|---|---|---|---|---|---|
| f3db_tt | 485 to 515 | kHz | 499.53 | 499.53 | 499.53 | tt | extracted integ1, integ2, bias, clkgen | met |
| f3db | 485 to 515 | kHz | 499.53 | 499.22 | 499.56 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias, clkgen | met |
| gain_50k | -0.1 to 0.1 | dB | -0.013936 | -0.019779 | -0.013936 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias, clkgen | met |
| thd | at most -60 | dBc | -75.825 | -82.894 | -74.912 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias, clkgen | met |
| atten_2m5 | at least 26 | dB | 34.822 | 34.559 | 35.063 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias, clkgen | met |
| offset | -3 to 3 | mV |  | -1.5783 | 1.6867 | tt, 3sigma of 30 samples | extracted integ1, integ2, bias, clkgen | met |
| pm_ota | at least 60 | deg | 87.953 | 87.049 | 90.113 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met |
| pm_cmfb | at least 45 | deg | 99.165 | 95.212 | 113.14 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met |
| power | at most 4.5 | mW | 2.884 | 2.884 | 2.884 | tt | extracted integ1, integ2, bias, clkgen | met |
| startup | at most 10 | us | 2.5612 | 2.461 | 2.7616 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias, clkgen | met |
| model_f3db | -1 to 1 | % | -0.16398 | -0.16983 | 0.18888 | ff_hot ss_cold ss_hot tt | model against extracted integ1, integ2, bias, clkgen | met on the schematic |
| noise | at most 200 | uVrms | 196.31 | 183.06 | 223.75 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | missed (stretch) |
| model_fc | 485 to 515 | kHz | 499.27 | 499.27 | 499.27 | ff_hot ss_cold ss_hot tt | model | met on the schematic |
| tg_ron | at most 2500 | ohm | 962.47 | 678.96 | 2143.3 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_gap12 | at least 1 | ns | 2.3705 | 1.8714 | 3.355 | ff_hot ss_cold ss_hot tt | extracted clkgen | met |
| clk_gap21 | at least 1 | ns | 2.4001 | 1.8941 | 3.3997 | ff_hot ss_cold ss_hot tt | extracted clkgen | met |
| clk_gap12b | at least 1 | ns | 2.013 | 1.4988 | 2.9587 | ff_hot ss_cold ss_hot tt | extracted clkgen | met |
| clk_gap21b | at least 1 | ns | 2.0538 | 1.5249 | 3.0269 | ff_hot ss_cold ss_hot tt | extracted clkgen | met |
| clk_lag1 | 0.5 to 2 | ns | 1.1356 | 0.9069 | 1.5088 | ff_hot ss_cold ss_hot tt | extracted clkgen | met |
| clk_lag2 | 0.5 to 2 | ns | 1.1407 | 0.9095 | 1.5166 | ff_hot ss_cold ss_hot tt | extracted clkgen | met |
| clk_phase1 | 0 to 5 | ns | 2.0614 | 1.6695 | 2.7317 | ff_hot ss_cold ss_hot tt | extracted clkgen | met |
| clk_adc_lead | at least 0.5 | ns | 1.8234 | 1.4674 | 2.4392 | ff_hot ss_cold ss_hot tt | extracted clkgen | met |
| clk_adc_gap | at least 1 | ns | 3.5726 | 2.8213 | 4.9506 | ff_hot ss_cold ss_hot tt | extracted clkgen | met |
| clk_edge | at most 0.5 | ns | 0.31541 | 0.31541 | 0.40259 | ff_hot ss_cold ss_hot tt | extracted clkgen | met |
| clk_skew | at most 0.3 | ns | 0.2066 | 0.2066 | 0.2749 | ff_hot ss_cold ss_hot tt | extracted clkgen | met |
| ota_gain | at least 60 | dB | 66.253 | 65.033 | 66.829 | ff_hot ss_cold ss_hot tt | extracted bias | met on the schematic |
| ota_slew | at least 50 | V/us | 93.351 | 78.537 | 97.839 | ff_hot ss_cold ss_hot tt | extracted bias | met on the schematic |
| ota_ugf | at least 55 | MHz | 65.257 | 58.817 | 106.94 | ff_hot ss_cold ss_hot tt | extracted bias | met on the schematic |
| ota_settle | at most 40 | ns | 25.247 | 24.358 | 31.098 | ff_hot ss_cold ss_hot tt | extracted bias | met on the schematic |
| pm_ota_hold | at least 45 | deg | 74.164 | 65.877 | 75.87 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met |
| pm_ota2 | at least 60 | deg | 91.089 | 89.701 | 98.496 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met |
| pm_ota2_hold | at least 45 | deg | 70.173 | 62.271 | 72.595 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met |
| pm_ota_dc_paths | at most 1 | deg | 0.0688 | 0.0043 | 0.0688 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met |
| pm_cmfb_hold | at least 45 | deg | 97.011 | 86.704 | 97.011 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met |
| pm_cmfb2 | at least 45 | deg | 98.977 | 94.703 | 117.54 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met |
| pm_cmfb2_hold | at least 45 | deg | 82.467 | 81.214 | 83.03 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias | met |
| pd_current | at most 1 | uA | 0.013737 | 0.00084977 | 0.032421 | ss_cold ss_hot tt | extracted integ1, integ2, bias, clkgen | met |
| pd_current_ff_hot | at most 1 | % |  | 0.16303 | 0.16303 | ff_hot | extracted integ1, integ2, bias, clkgen | met |
| wake_us | at most 5 | us | 2.2611 | 2.2611 | 3.1615 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias, clkgen | met |
| image_gain | at most -26 | dB | -0.80735 | -0.89696 | -0.80735 | ff_hot ss_cold ss_hot tt | extracted integ1, integ2, bias, clkgen | missed (stretch) |

Verdict: SIGNOFF PASS gleam_biquad: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

<!-- results end -->

The 30 offset samples have a mean of +0.054 mV and a sigma of 0.544 mV. The noise estimate, 183.1
to 223.8 uVrms from 1 kHz to 500 kHz, counts the kT/C samples of each capacitor per phase and
misses its stretch limit of 200 uVrms at ss_hot and ff_hot. The model bench's short transistor
record gives fc 498.33 to 500.12 kHz by its fit, against 499.22 to 499.56 kHz from the f3db record,
and the model 499.27 kHz at every corner: within -0.17 to +0.19 % of the transistors' fit (row
model_f3db). doc/layout_compare.rst compares every row with the run before the clock generator was
drawn and the power-down mode added.

## Curves

The magnitude response shows the model's lines at every corner, which lie on one another, and the
points of the f3db record on transistors at every corner. The THD spectrum is the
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
the CI run of b2f07ff (`make model-records`):

- the response from 1 kHz to 5 MHz: fc 499.24 to 499.25 kHz and -33.85 dB at 2.5 MHz over the
  corners (fc from the model's response to a 1 mV impulse, 0.02 kHz below the model bench's fit
  of its step record); tones near 10 and 20 MHz come out at -0.60 dB, as above;
- THD against amplitude at 117.1875 kHz: the model's only nonlinearity is the OTA's slew limit,
  which does not act there up to 4 Vpp (every harmonic below -200 dBc), so the distortion of the
  filter is the transistors' thd row, -74.9 dBc at worst;
- 1,000 draws of unit mismatch at tt: fc sigma 0.158 kHz, 3 sigma 0.095 % (the error budget
  predicts 0.131 %, doc/mismatch.rst), and a 50 kHz gain sigma of 0.0019 dB;
- two filters in cascade, the fourth-order channel filter: -3 dB at 402.4 kHz and -67.7 dB at
  2.5 MHz.
