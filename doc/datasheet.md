# gleam-biquad datasheet

gleam-biquad is a fully differential switched-capacitor second-order Butterworth lowpass on
sky130A: -3 dB at 500 kHz, sampled at 10 MHz, for the receive path of a wireline transceiver ahead
of its line ADC. Ratios of identical MIM units set its response; both integrators use correlated
double sampling (CDS), which stores each OTA's offset, flicker noise and most of its finite-gain
error in one phase and subtracts it in the next. It needs no trim.

RUN_SENTENCE

## Pins

| pin | direction | description |
|---|---|---|
| vinp, vinn | in | differential input, common mode at vcm, driven through about 100 ohm a side |
| voutp, voutn | out | differential output, valid at the end of phi1 |
| clk | in | 10 MHz sample clock; phi1 runs while clk is high |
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
ones) are in doc/crossings.rst.

## Images and the pre-filter

The filter samples its input at 10 MHz, so a tone near a multiple of 10 MHz folds into the
passband with little loss. IMAGE_SENTENCE A user needs a continuous-time lowpass ahead of the
filter. A second-order Butterworth at 2 MHz gives 27.4 dB at 9.6875 MHz, 27.1 dB at 9.5 MHz and
39.6 dB at 19.5 MHz, and costs 0.017 dB at 500 kHz; this follows from
|H|^2 = 1 / (1 + (f / 2 MHz)^4) and was not simulated here. With it, an image near 10 MHz comes out
about 28 dB below the tone that makes it.

## Figures

Every row of the specification and of the project, over the four corners, from the sign-off run
named above. The source column says what each row simulated: "extracted integ1" is the whole
filter on transistors with integrator 1 extracted from its layout and the other blocks as
schematics; "schematic" is a block bench on its schematic; "model" is the real-number model. The
offset row is the mean minus and plus three sigma of 30 fixed-seed mismatch samples at tt. The
noise row is an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis.

<!-- results: written by tools/results_table.py from a sign-off run; do not edit -->
<!-- results end -->

OFFSET_SENTENCE

## Curves

MODEL_SENTENCE

![Magnitude response](plots/response.png)

![THD spectrum](plots/thd_spectrum.png)

![Offset histogram](plots/offset_histogram.png)

![Start-up](plots/startup.png)

![Integrator 1 layout](integ1_layout.png)

## Records on the model

RECORDS_SENTENCE
