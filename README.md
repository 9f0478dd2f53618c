# gleam-biquad

gleam-biquad is a fully differential switched-capacitor second-order Butterworth lowpass for
sky130A. It runs at a 10 MHz sample rate with its -3 dB frequency at 500 kHz, and serves as the
anti-alias and smoothing filter ahead of the line ADC of a wireline receiver. Its response is set
by ratios of identical MIM units, from 1.71 to 1.89 V and -40 to 85 C, with no trim. Both
integrators use correlated double sampling (CDS): each OTA stores its offset, flicker noise and
most of its finite-gain error on a capacitor in one phase and subtracts it in the other.

The circuit is the low-Q biquad of the lecture "Discrete-Time Filter (Switched-Capacitor
Filter)", section "Low-Q SC Biquad", synthesised by the prewarped bilinear transform.

```
        k3, unswitched
    +---------------------------------------------------------+
    |                                                         v
vin +--> k1 --> [integrator 1] --v1--> k5 --> [integrator 2, damped by k6] --+--> vout --> ADC
            ^   OTA1, C_A, C_E, CMFB           OTA2, C_B, C_E, CMFB           |
            +------------------------- k4, cross-coupled <-------------------+

clk ---> [clkgen] ---> p1 p1d p2 p2d pa and complements
ibias -> [bias] -----> vbn vbp vbcn vbcp vcmref
```

## Results

The table below is the last whole sign-off run of this checkout (`make test` in a fresh clone),
written by tools/results_table.py from that run's spec/values.csv and spec/table.md; the datasheet,
[doc/datasheet.md](doc/datasheet.md), shows the same run with its curves. Every filter row (f3db
to noise, the power-down rows and the loop rows) is simulated with integrators 1 and 2, the bias
and the clock generator extracted from their layouts and the wiring between the blocks as
estimated in cells/biquad.sp (source: extracted integ1, integ2, bias, clkgen; the loop and noise
benches hold the phases from sources, so they name no clkgen); the clk_ rows run the extracted
clock generator alone (source: extracted clkgen), the OTA rows run on the OTA's schematic with the
bias extracted (source: extracted bias) and tg_ron on the gate's schematic; model_fc is the
model's figure (source: model) and model_f3db compares it with a short transistor record of the
whole filter (source: model against extracted integ1, integ2, bias, clkgen). The source column is
read from the netlist each run was given. The status column is signoff's: it says "on the
schematic" where the row's bench also holds a cell with no layout of its own (the OTA, or the
gate tg) or where the figure comes from the model bench. The ADC networks of the filter benches
and of the loop and noise benches use the benches' own gate, benches/adcgate.sp, the two devices
of cells/tg.sp that tests/test_bench_gates.py holds equal, so their rows are judged on the
extractions. Each row is judged at tt, ss_cold (ss, 1.71 V, -40 C), ss_hot (ss, 1.71 V, 85 C) and
ff_hot (ff, 1.89 V, 85 C), with the capacitors of the same corner, except where the corners column
names fewer. The f3db record holds the 50 kHz tone of gain_50k, the three corner tones of f3db
and the 2.5 MHz tone of atten_2m5; the atten record serves the image row. The offset row is the
mean minus and plus three sigma of 30 fixed-seed mismatch samples at tt (mean +0.054 mV, sigma
0.544 mV). The noise row is a stretch row and an estimate from .noise plus kT/C, because ngspice
has no periodic noise analysis; it counts the kT/C samples of each capacitor per phase (F15 of
the design review) and misses its 200 uVrms at ss_hot and ff_hot.

The drawn blocks' own configurations passed in the same run (SIGNOFF PASS), each clean in both
DRC decks and matched in LVS: signoff/integ1.toml with its layout fault caught, area 26,464 um2
and integ1_dc_gain 1.00027 (ss_hot) to 1.00076 (ff_hot); signoff/integ2.toml, area 21,465 um2
and integ2_dc_gain 1.00252 (ss_cold) to 1.00448 (ff_hot); signoff/bias.toml, area 4,512 um2 and
bias_tail 359.9 (ss_hot) to 364.4 uA (ff_hot); signoff/clkgen.toml with its fault caught, area
2,155 um2 and clkgen_gap 1.50 (ff_hot) to 2.96 ns (ss_cold), each within its limits (see
"Layout"). All three planted faults of the filter's configuration were caught:
clkgen_early_feedback by clk_gap12b, k3_same_side by model_f3db and k6_extra_units by model_fc.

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

The sampled figures (f3db, gain_50k, thd, atten_2m5, image_gain, offset and startup) are read
where an ADC reads them: from the charge held on the benches' ADC sampling capacitor, midway
between the fall of pa, when the sample is taken, and the fall of p1, after which the top plate
floats too (design/fft.py; F9 of the design review; see "Using the filter" and the failure note
"ADC sample moved by its own gate"). tests/test_adc_reading.py drives the harness's ADC network
with an ideal filter output and reads +0.0015 dB and -89 dBc THD, within its 0.002 dB and -85 dBc.

Simulator tolerance: the CDS nodes float for a whole phase, so the configuration runs ngspice at
reltol 1e-4 (at the default 1e-3 the DC gain moved by 0.4 to 0.6 %). With the RC clock generator and
the new reading, the thd record at ff_hot read -73.77 dBc at reltol 3e-4, -77.48 dBc at 1e-4 and
-76.50 dBc at 5e-5 (signoff sim of the thd bench at ff_hot with the configuration and with copies
of it at each tolerance; the design review's F6 row): 3.7 dB between 3e-4 and 1e-4, over the 1 dB
at which the configuration is tightened, and 1.0 dB between 1e-4 and 5e-5, so the configuration
now runs at 1e-4. At tt the same record read -73.31 dBc at 3e-4 and -72.31 dBc at 1e-4. The
reading's known-answer test runs at 1e-4 too (+0.0015 dB at both 3e-4 and 1e-4).

ngspice took 839.6 s for the f3db record at tt (231 clock periods) in the run named above the
table, with eight runs sharing the machine's eight cores, and 430.5 s in the CI run of 4a33bd6 on
a faster machine.

## Using the filter

| port | direction | description |
|---|---|---|
| vinp, vinn | in | differential input, common mode at vcm, driven through about 100 ohm a side |
| voutp, voutn | out | differential output, valid at the end of phi1 |
| clk | in | 10 MHz sample clock; phi1 runs while clk is high |
| pd | in | power-down, asserted high; tie low for normal operation |
| pa, pab | out | the ADC's sampling phase and its complement: pa falls before p1 |
| p1, p1b, p2, p2b | out | the early phases and their complements, for the ADC's sampling network |
| ibias | in | 10 uA sunk from this pin |
| vcm | in | common-mode reference at vdd/2 |
| vdd, vss | supply | 1.71 to 1.89 V |

The output carries the OTA offset of integrator 2 during phi2, and integrator 2's summing-node
gates open on the fall of p1, so your ADC must take its sample on the falling edge of pa. The
benches' ADC network (benches/harness.sp, 1 pF a side) samples on the capacitor's bottom plate:
the bottom plate's gate to vcm is driven by pa and pab, the top plate's gate to the output by p1
and p1b, and p2 and p2b reset both plates to vcm. Once pa has fallen the bottom plate floats and
holds the sample while the top plate still follows the output. Once p1 falls as well, the top
gate's channel charge and the junctions of the gates on the top node move both plates, so the
benches read the sample between the fall of pa and the fall of p1. Row clk_adc_lead holds
the fall of pa at least 0.5 ns before the fall of p1 and row clk_adc_gap holds 1 ns between pa and
p2 at every corner. Row clk_phase1 holds the fall of p1 within 5 ns after the fall of clk.

### Power-down

Drive pd high between bursts. The clock generator then stops clk at its first gate and holds
phi2, a transmission gate cuts the ibias pin from the bias's mirror diode and clamps the pin to
vss, every bias line goes to the rail that turns its devices off, and each integrator clamps its
OTA outputs to vcm and its cmc to vss. The clock may keep running at its pin. Drive pd low to wake
the filter; the datasheet's section "Power-down" gives the held state, the current and the wake-up
time. Every other bench ties pd low. pd is not synchronised to the clock; scratch runs with the
release in phi1 woke as fast and kept the phases apart (the datasheet's section "Power-down").

Rows pd_current (at most 1 uA at tt, ss_cold and ss_hot) and pd_current_ff_hot (at most 1 % of
the running current at ff_hot, where leakage is largest) read the supply current held in
power-down with the clock running, and wake_us (at most 5 us at every corner) the time from the
fall of pd until the output is back within 3 mV of its settled tone and both common modes within
25 mV of vcm. Both come from benches/wake.sp, which starts held, with the floating summing nodes at
vss and 1 pF of pad on ibias, and releases pd at 0.5 us with a 500 kHz tone at the input. In the
run named above the table the held current was 0.85 nA (ss_cold) to 32 nA (ss_hot), and 2.66 uA
at ff_hot, 0.163 % of the running 1.63 mA, and the filter woke in 2.26 us (tt, ss_hot) to 3.16 us
(ss_cold).

### Images and the pre-filter

The filter samples its input at 10 MHz, so a tone near a multiple of 10 MHz folds into the
passband with little loss: row image_gain (a stretch row of the project's own, which gates
nothing) prints the gain from 9.6875 MHz at the input to 312.5 kHz at the output, about -0.8 dB
(see the table). A user needs a continuous-time lowpass ahead of the filter. A second-order
Butterworth at 2 MHz gives 27.4 dB at 9.6875 MHz, 27.1 dB at 9.5 MHz and 39.6 dB at 19.5 MHz,
and costs 0.017 dB at 500 kHz; this follows from |H|^2 = 1 / (1 + (f / 2 MHz)^4) and was not
simulated here. With it, an image near 10 MHz comes out about 28 dB below the tone that makes it.

## Model

model/biquad.sv is a real-number SystemVerilog model of the whole filter. It follows the charge
equations of the two CDS integrators phase by phase, as design/synth.py writes them: the
capacitance of every branch is its unit count read from the generated arrays, each OTA has a
finite DC gain, and each OTA output settles within its phase, slew-limited first and then
exponentially with the time constant of that phase's loop; the switches' on-resistance times the
largest branch adds to the integrating phases' time constants. Verilator builds it (`make model`,
build/model/tb_biquad, Verilator's default optimisation); model/tb_biquad.sv runs it on a record
of input samples. tests/test_model.py checks it against known answers: with ideal parameters it
gives the H(z) of design/synth.py within 0.001 dB at 50 kHz, 500 kHz and 2.5 MHz and the charge
equations' samples within 1e-12 V; a finite gain, a halved gain and incomplete settling move it
exactly as the charge equations do.

The model bench (model/bench.py, bench `model` of signoff/gleam_biquad.toml) runs at each corner
the OTA bench, the transmission-gate bench and the clock generator bench, then a short record of the whole filter on
transistors (benches/model_step.sp: four input steps in 2.71 us, 27 samples), and then the model,
with the OTA's DC gain, slew rate and loop crossovers, the gates' on-resistance at vdd/2 and the
high times of p1 and p2 from the block benches, never from the filter's own figures. It fits a second-order H(z) to the transistors'
samples and to the model's in the same way and prints the -3 dB frequency of each
(model.f3db_tr_khz, model.f3db_khz) and their difference, model.f3db_err_pct, which row
model_f3db holds within 1 %. The project's row model_fc holds the model's fc to the specification's
485 to 515 kHz. The planted fault tests/faults/k6_extra_units.patch gives the damping array of
integrator 2 three units too many, as a hand edit of the generated array would; the model, which
counts the units, moves to about 410 kHz and row model_fc fails. The planted fault
tests/faults/k3_same_side.patch wires integrator 2's unswitched k3 branch to its own side, so the
transistors' fit reads about 530 kHz against the model's 499 kHz and row model_f3db fails.

Records too long for CI run on the model with the parameters that a sign-off run's model bench
took at each corner: `make model-records RUN="..."` writes doc/model_records.rst (the response
from 1 kHz to 5 MHz and the images near 10 and 20 MHz, THD against amplitude, fc and the 50 kHz
gain over 1,000 draws of unit mismatch, and two filters in cascade) and the response plot of the
datasheet. The model's only nonlinearity is the OTA's slew limit, so its THD against amplitude
shows where slewing starts, not the transistors' distortion.

## Layout

Every leaf block of the filter is drawn (layout/): integrators 1 and 2, the bias and the clock
generator. Each integrator is its OTA (layout/ota.py), its CDS and branch gates with the CMFB's
(layout/switches.py, one plan of columns and tracks per integrator) and one common-centroid array
of identical units holding its capacitors and the CMFB's of both sides, with a ring of dummy
units over a grounded met1 shield (layout/capacitors.py, its plan read from cells/arrays1.sp or
cells/arrays2.sp); layout/integrator.py joins the three parts with the power-down clamps in the
channel beside the OTA, each output clamp under its output pin and the pd line kept off the
summing nodes' tracks, and layout/integ1.py and layout/integ2.py call it. Integrator 2's one-unit
k3 and eight-unit C_E, the hardest ratios to hold, sit at its array's centre, and the single unit
pairs of its four odd counts stand in columns, so that each row's mirror about the array's middle
is the same row with p and n swapped. The bias (layout/bias.py) is a band of finger rows per
device group, each over its own body tie, with its nets on met3 trunks and the eight vcmref
decoupling units in a column beside them; each finger of the replica that sets vcmref is the
OTA's own finger and shares a diffusion with the diode that sets its gate, and the power-down
gates stand in two bands under the input mirror, the series gate at the end next to the diode.
The clock generator (layout/clkgen.py) stands in two rows of gates, the drivers below with each
predriver and gap stage beside the driver it feeds, the input and lag stages above, its delay
resistors to the left and its capacitors on one vss sheet between the rows; its ten outputs leave
on one edge. `make gds` writes build/gds/integ1.gds (215.5 x 122.8 um), integ2.gds
(179.1 x 119.8 um), bias.gds (53.0 x 85.2 um) and clkgen.gds (56.8 x 37.9 um); no GDS is
committed.

signoff/integ1.toml, signoff/integ2.toml, signoff/bias.toml and signoff/clkgen.toml run Magic's
and KLayout's DRC, Netgen's LVS and Magic's extraction (capacitance only) on each, and hold the
project's rows, at every corner (figures of the run named above the results table). The kit's
KLayout deck checks NPC round a poly contact only in its core-area form (licon.6, 0.045 um), so
tests/test_layout_rules.py runs tests/licon15.drc on all four blocks in `make test`: NPC must
enclose every poly contact by 0.1 um (licon.15), and none of the four had a violation in the run
named above the table. Its known-answer case, a contact with 0.09 um on one side and one with no
NPC, must give exactly those two violations.

- integ1_area (at most 30,000 um2) and integ1_dc_gain: benches/integ1.sp closes the extracted
  integrator 1 on itself through k4 and steps its input, so its DC gain k1/k4 = 20/20 must come
  out within 0.995 to 1.005, read where integrator 2's k5 branch samples it, through that branch's
  own gates;
- integ2_area (at most 24,000 um2) and integ2_dc_gain: benches/integ2.sp drives the extracted
  integrator 2 through its k5 branch and its real gates, closed on itself through k6, so its DC
  gain k5/k6 = 15/15 must come out within 0.995 to 1.005, read from the ADC network's sample
  between the falls of pa and p1;
- bias_area (at most 5,000 um2) and bias_tail: benches/bias.sp loads the extracted bias with an
  OTA at its operating point and reads the tail current that vbn sets there per 10 uA of ibias,
  at least 240 uA (the plan's 50 V/us of slew, from 78 V/us at 368 uA in the OTA bench's weakest
  corner) and at most 390 uA (the plan's 1.4 mW for OTA 2 at 1.8 V, whose sources carry twice
  the tail);
- clkgen_area (at most 3,000 um2, the project's budget for the block) and clkgen_gap:
  benches/clkgen.sp loads the extracted clock generator's phases with the switch gates and
  estimated wiring of the filter and prints the smallest of its four non-overlap gaps, at least
  1 ns as row clk_gap12 asks of each.

In each gain bench the clock generator and the bias are fixtures, their schematics read as plain
decks; in the bias bench the OTA is. Every filter row runs with the four extractions in place of
the schematics. tools/merge_fingers.py first merges the parallel fingers of each transistor into
one instance with m = N, which keeps the current and the mismatch of the drawn fingers and halves
the simulation time (failure note "Extracted fingers doubling the simulation time"), and moves
each coupling under 0.1 fF to vss at both its nets: about a fifth of an integrator's couplings and
half of the bias's, which took a third off a 1.5 us record of the whole filter and moved
integ1_dc_gain and integ2_dc_gain by 0.03 % at most at tt and ff_hot (signoff sim of both benches
with and without the move). The wiring between the blocks is not drawn: cells/biquad.sp keeps its
estimated loads (cw_*) on the ten phases, v1, the output, the input and vcm. doc/layout_compare.rst
compares every filter row of the CI run of 4a33bd6 with the CI run of 41819ec, before the
clock generator was drawn and the power-down mode was added. The failure note "Integrator 2's drawn gain moved by couplings into its summing node"
records how its array and switch tracks were arranged.

The planted layout fault tests/faults/dummy_top_plate.patch drops integrator 1's dummy units'
top-plate vias on the first track of their row instead of the shield track, so a dummy under a
live track joins that net; LVS catches it. The circuit faults k3_same_side and k6_extra_units
change integrator 2's sources, and its layout is drawn and extracted again under each. The fault
clkgen_early_feedback holds each gap capacitor of the clock generator on the opposite early phase
instead of the delayed one, in its schematic and its drawing alike; the clock generator is drawn
and extracted again, and clk_gap12b (in the filter's configuration) and clkgen_gap (in its own)
catch it.

![Integrator 1](doc/integ1_layout.png)

![Integrator 2](doc/integ2_layout.png)

![Bias](doc/bias_layout.png)

![Clock generator](doc/clkgen_layout.png)

The pictures are drawn from build/gds/ by tools/layout_png.py, which needs KLayout's Python module
(`$PYTHON_EXE tools/layout_png.py build/gds/integ2.gds doc/integ2_layout.png`); it is not part of
CI.

## Commands

You need ngspice 45, Python 3 with its venv module, GNU make, the sky130A PDK under $PDK_ROOT,
and the sign-off command `signoff`, which judges every figure against the specification. Only a
last line of SIGNOFF PASS means the design is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list in signoff/pending. That list also holds every figure not yet met that
gates nothing: the two stretch rows noise and image_gain. Each make target first sets up its own
Python environment in build/venv, with the packages of requirements.txt (numpy, pytest, gdstk and
matplotlib) from PyPI. Verilator builds the model. The layout checks use Magic, KLayout and Netgen
through `signoff`, and KLayout alone for the project's check of rule licon.15.

Run the whole filter at the typical corner on its multitone stimulus and print its main figures:

    make run

Pass the tests (the pytest tests of the measurements, the model and rule licon.15 on the drawn
blocks, then every sign-off configuration in signoff/, whole):

    make test

CI's CPU time: the run prints the time of every bench and corner, and then signoff/pending.
tools/runtimes.py sums, for each run, the seconds from its deck written to its log written, one
ngspice thread each. The run named above the results table, of b2f07ff, took 287.0 CPU minutes for
signoff/gleam_biquad.toml, 3.0 for signoff/clkgen.toml, 4.7 for signoff/integ1.toml, 3.0 for
signoff/integ2.toml and 0.0 for signoff/bias.toml (its one bench is an operating point), 297.7 in
all and 45 min 17 s wall on 8 cores. That is twice the specification's 150 CPU minutes and over the
200 that let CI finish within its 120 minutes on a 2-core machine, so ci_cpu stands in
signoff/pending with this figure. Its circuits are those of the CI run of 4a33bd6 (148.2 CPU
minutes, 24 min 5 s), and its f3db record only gained a tone, which cost no time in a probe of both
decks side by side. Every bench took about twice as long as in that run (thd 1.98 times, f3db 1.96,
the offset samples 2.05), and one offset sample, run alone on the idle machine after CI, took 85.6
s, against 126 s in the run and about 57 s a sample in the run of 4a33bd6. So this session's machine
runs the same records about twice as slowly as the machines of the runs before it, and its runs slow
each other when eight share its cores. Per bench, in the run named above the table: thd 76.3 CPU
minutes, the offset samples 58.1, f3db 57.9, the wake-up bench 21.1, start-up 17.0, atten 16.8, the
model bench 11.5, the faults 22.0 (k3_same_side 9.6, k6_extra_units 9.1, and clkgen_early_feedback
3.3 in the two configurations that plant it, each drawing and extracting its block again), the
block, loop, noise and supply benches 9.0, and the two integrators' gain benches 7.7. Eleven CI runs
of the same circuits on the earlier machines took 142.2 to 165.6 CPU minutes and came within the 150
in eight (148.2 for 4a33bd6, 155.9 for 88f7063, 147.6 for 7f9009d, 143.6 for 9408650 and 142.2 for
916003e among them), each under the 200. The sums count wall seconds, so a run also counts the time
it waits while other processes hold the cores; every CI run named here had the machine to itself.
The failure note "CI over its CPU budget" records the analysis and the attempts: fewer runs at a
time, simulator options (every filter bench steps at most 2 ns), shorter records (the f3db record
settles 3 us instead of 4), the RC clock generator of 48 MOSFETs, 52 with the power-down gate (a 1.5
us probe of the f3db deck took 1.54 times the same deck with ideal phases when the generator was
first built, and 1.47 to 1.49 times over ten rounds with every block drawn, against the 1.5 aimed
at; the old generator 2.16 times), bypass=1 (not taken: it moved f3db by 0.15 to 0.24 % and THD by
2.9 to 4.7 dB), the cut of couplings under 0.1 fF in the extractions, and the drawn blocks since.

Other targets: `make synth` writes the capacitor arrays from the coefficient synthesis, `make gmid`
builds the gm/ID tables, `make budget CORNER=tt` prints the error budget from the OTA and gate
benches at a corner, `make gds` draws integrators 1 and 2, the bias and the clock generator into
build/gds/, `make crossings` runs the blocks' shortest benches at the crossings of the
specification's ranges (outside CI, doc/crossings.rst), and `make mismatch` runs two f3db records with mismatch (and one without) beside
the budget's prediction (outside CI, doc/mismatch.rst). `make model` builds the model,
`make model-records RUN="..."` runs its long records (doc/model_records.rst), and
`make datasheet RUN="..."` writes the datasheet's table and curves (doc/datasheet.md) from the
last sign-off run and the model.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block: ota, cmfb, tg, clkgen, bias, integ1, integ2, biquad; arrays1.sp and arrays2.sp are generated by design/synth.py |
| benches/ | ngspice testbenches, one per row of the specification and per block, the wake-up bench of the power-down rows, and the model bench's step record |
| model/ | the real-number model (biquad.sv), its Verilator test bench (tb_biquad.sv) and the model bench (bench.py) |
| design/ | gm/ID tables, coefficient synthesis, error budget, and the measurements that turn waveforms into figures |
| layout/ | the gdstk scripts that draw the blocks: ota.py, switches.py (the CDS and branch gates and the CMFB's), capacitors.py (the common-centroid array), integrator.py, which joins them, integ1.py and integ2.py, which call it, bias.py and clkgen.py |
| signoff/ | the sign-off configurations (gleam_biquad.toml for the filter; integ1.toml, integ2.toml, bias.toml and clkgen.toml for the drawn blocks), the locked limits and the pending list |
| tests/ | pytest tests of the measurements, the model and the drawn blocks' licon.15 (with its KLayout deck), their cases, and the planted faults |
| doc/ | the datasheet and its plots, the design review, the notes on design failures, the crossings, mismatch and model records, the comparison of the filter's rows before and after the clock generator was drawn and the power-down added, and the layout plots |
| tools/ | the CPU-time report of a sign-off run, the writer of the results tables, the comparison of two runs' rows, the finger merger of the extracted netlists, the crossings, mismatch and model-record runners, and the plots' scripts |
