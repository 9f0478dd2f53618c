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
to noise, and the loop rows) is simulated with integrator 1 extracted from its layout and the
other blocks as transistor schematics (source: extracted integ1); the block rows (tg, clkgen, ota)
run on their schematics (source: schematic); model_fc is the model's figure (source: model) and
model_f3db compares it with a short transistor record of the whole filter (source: model against
extracted integ1). The source column is read from the netlist each run was given; the status
column is signoff's, which says "on the schematic" of every row of this configuration (kind
models) whatever it simulated. Each row is judged at tt, ss_cold (ss, 1.71 V, -40 C), ss_hot (ss,
1.71 V, 85 C) and ff_hot (ff, 1.89 V, 85 C), with the capacitors of the same corner, except where
the corners column names fewer. The offset row is the mean minus and plus three sigma of 30
fixed-seed mismatch samples at tt (mean +0.076 mV, sigma 0.536 mV). The noise row is a stretch row
and an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis; it misses
its 200 uVrms at the hot corners.

The drawn integrator's own configuration, signoff/integ1.toml, passed in the same run (SIGNOFF
PASS): DRC clean in both decks, LVS matched, its layout fault caught, area 26,390 um2, and
integ1_dc_gain 0.99638 (ff_hot) to 1.00277 (tt) within 0.995 to 1.005, with integrator 2's k5
branch of kit MIM units on its output. All three
planted faults of the filter's configuration were caught: clkgen_early_feedback by clk_gap12,
k3_same_side by atten_2m5 and k6_extra_units by model_fc.

<!-- results: written by tools/results_table.py from a sign-off run; do not edit -->

Run: `bash .ci/run` on a fresh clone of 805626e with an empty HOME, 2026-12-25, 8 cores: SIGNOFF PASS; 393.2 CPU minutes for this configuration and 7.7 for integ1, 57 min wall

| row | limit | unit | tt | least | greatest | corners | source | status |
|---|---|---|---|---|---|---|---|---|
| f3db_tt | 485 to 515 | kHz | 498.73 | 498.73 | 498.73 | tt | extracted integ1 | met on the schematic |
| f3db | 485 to 515 | kHz | 498.73 | 498.63 | 498.97 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| gain_50k | -0.1 to 0.1 | dB | 0.000292 | -0.010564 | 0.006426 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| thd | at most -60 | dBc | -71.171 | -82.135 | -71.171 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| atten_2m5 | at least 26 | dB | 34.075 | 33.884 | 34.12 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| offset | -3 to 3 | mV |  | -1.531 | 1.6836 | tt, 3sigma of 30 samples | extracted integ1 | met on the schematic |
| pm_ota | at least 60 | deg | 87.516 | 86.612 | 89.735 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| pm_cmfb | at least 45 | deg | 99.263 | 95.209 | 113.8 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| power | at most 4.5 | mW | 2.8598 | 2.8598 | 2.8598 | tt | extracted integ1 | met on the schematic |
| startup | at most 10 | us | 2.6626 | 2.5623 | 2.7631 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| model_f3db | -1 to 1 | % | -0.015414 | -0.015414 | 0.17703 | ff_hot ss_cold ss_hot tt | model against extracted integ1 | met on the schematic |
| noise | at most 200 | uVrms | 189.31 | 186.52 | 214.44 | ff_hot ss_cold ss_hot tt | extracted integ1 | missed on the schematic (stretch) |
| model_fc | 485 to 515 | kHz | 499.27 | 499.27 | 499.27 | ff_hot ss_cold ss_hot tt | model | met on the schematic |
| tg_ron | at most 2500 | ohm | 962.47 | 678.96 | 2143.3 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_gap12 | at least 1 | ns | 1.8904 | 1.6241 | 2.4473 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_gap21 | at least 1 | ns | 1.8918 | 1.6254 | 2.4487 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_gap12b | at least 1 | ns | 1.8352 | 1.5642 | 2.3928 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_gap21b | at least 1 | ns | 1.8353 | 1.5641 | 2.3927 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_lag1 | 0.5 to 2 | ns | 1.0839 | 0.9363 | 1.4396 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_lag2 | 0.5 to 2 | ns | 1.085 | 0.9373 | 1.4411 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_phase1 | 0 to 5 | ns | 1.6968 | 1.5 | 2.2403 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_adc_lead | at least 0.5 | ns | 1.3832 | 1.2416 | 1.845 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_adc_gap | at least 1 | ns | 3.2063 | 2.7482 | 4.1919 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_edge | at most 0.5 | ns | 0.22543 | 0.20631 | 0.27239 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_skew | at most 0.3 | ns | 0.0337 | 0.0337 | 0.0539 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| ota_gain | at least 60 | dB | 66.253 | 64.938 | 66.692 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| ota_slew | at least 50 | V/us | 93.322 | 78.037 | 98.456 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| ota_ugf | at least 55 | MHz | 65.268 | 58.522 | 105.79 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| ota_settle | at most 40 | ns | 25.242 | 24.232 | 31.224 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| pm_ota_hold | at least 45 | deg | 74.141 | 66.009 | 75.727 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| pm_ota2 | at least 60 | deg | 94.849 | 91.556 | 109.47 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| pm_ota2_hold | at least 45 | deg | 66.325 | 59.219 | 67.447 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| pm_ota_dc_paths | at most 1 | deg | 0.0508 | 0.0024 | 0.0508 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| pm_cmfb_hold | at least 45 | deg | 97.34 | 86.516 | 97.34 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| pm_cmfb2 | at least 45 | deg | 101.61 | 95.97 | 121.76 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| pm_cmfb2_hold | at least 45 | deg | 78.359 | 70.624 | 78.359 | ff_hot ss_cold ss_hot tt | extracted integ1 | met on the schematic |
| image_gain | at most -26 | dB | -0.74695 | -0.85895 | -0.72977 | ff_hot ss_cold ss_hot tt | extracted integ1 | missed on the schematic (stretch) |

Verdict: SIGNOFF PASS gleam_biquad: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

<!-- results end -->

The sampled figures (f3db, gain_50k, thd, atten_2m5, image_gain, offset and startup) are read
where an ADC reads them: from the charge held on the benches' ADC sampling capacitor, midway
between the fall of pa, when the sample is taken, and the next rise of p2, when it is reset
(design/fft.py; see "Using the filter" and the failure note "ADC sample moved by its own gate").

Simulator tolerance: the CDS nodes float for a whole phase, so the configuration runs ngspice at
reltol 3e-4 (at the default 1e-3 the DC gain moved by 0.4 to 0.6 %). The check of this on the final
circuit, with integrator 1 extracted: the thd record at ff_hot gave -72.28 dBc at reltol 3e-4 and
-73.09 dBc at 1e-4, 0.80 dB apart, under the 1 dB at which the configuration would be tightened
(signoff sim of the thd bench at ff_hot, once with the configuration and once with a copy of it at
reltol 1e-4, runs y_thd_ff_hot and y_thd_ff_hot_tol). Every filter bench now steps at most 2 ns;
the check again with that step: -72.45 dBc at reltol 3e-4 (the thd record at ff_hot of the run
named above the table) and -73.04 dBc at 1e-4 (that record's deck run by ngspice with reltol 1e-4,
run f6_tol), 0.59 dB apart, so reltol stays at 3e-4.

ngspice took 1271.3 s for the f3db record at tt (231 clock periods, about 5.5 s a period) in the
run named above the table, with eight runs sharing the machine's eight cores.

## Using the filter

| port | direction | description |
|---|---|---|
| vinp, vinn | in | differential input, common mode at vcm, driven through about 100 ohm a side |
| voutp, voutn | out | differential output, valid at the end of phi1 |
| clk | in | 10 MHz sample clock; phi1 runs while clk is high |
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

Integrator 1 is drawn (layout/): its OTA, the CDS and branch gates with the CMFB's, and one common-
centroid array holding the units of C_A, k1, k4, C_E and the CMFB's capacitors of both sides, with a
ring of dummy units over a grounded met1 shield. `make gds` writes build/gds/integ1.gds (214.9 x
122.8 um); no GDS is committed. signoff/integ1.toml runs Magic's and KLayout's DRC, Netgen's LVS and
Magic's extraction (capacitance only) on it, and holds the project's rows integ1_area (at most
30,000 um2) and integ1_dc_gain: benches/integ1.sp closes the extracted integrator on itself through
k4 and steps its input, so that its DC gain k1/k4 = 20/20 must come out within 0.995 to 1.005 at
every corner (the clock generator and the bias are fixtures of the deck; figures of the run named
above the results table). Every filter row then runs with that extraction in place of integrator 1's
schematic; tools/merge_fingers.py first merges the parallel fingers of each transistor into one
instance with m = N, which keeps the current and the mismatch of the drawn fingers and halves the
simulation time (failure note "Extracted fingers doubling the simulation time"). Integrator 2, the
clock generator and the bias are not drawn yet, so the filter's figures hold their estimated wiring
only where their schematics carry it.

The planted layout fault tests/faults/dummy_top_plate.patch drops the dummy units' top-plate
vias on the first track of their row instead of the shield track, so a dummy under a live track
joins that net; LVS catches it.

![Integrator 1](doc/integ1_layout.png)

doc/integ1_layout.png is drawn from build/gds/integ1.gds by tools/layout_png.py, which needs
KLayout's Python module (`$PYTHON_EXE tools/layout_png.py build/gds/integ1.gds
doc/integ1_layout.png`); it is not part of CI.

## Commands

You need ngspice 45, Python 3 with its venv module, GNU make, the sky130A PDK under $PDK_ROOT,
and the sign-off command `signoff`, which judges every figure against the specification. Only a
last line of SIGNOFF PASS means the design is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list in signoff/pending. Each make target first sets up its own Python
environment in build/venv, with the packages of requirements.txt (numpy, pytest, gdstk and
matplotlib) from PyPI. Verilator builds the model. The layout checks use Magic, KLayout and Netgen through `signoff`.

Run the whole filter at the typical corner on its multitone stimulus and print its main figures:

    make run

Pass the tests (the measurement tests, then every sign-off configuration in signoff/, whole):

    make test

CI's CPU time: the run prints the CPU time of every bench and corner, and then signoff/pending.
The run named above the results table took 393.2 CPU minutes for signoff/gleam_biquad.toml and
7.7 for signoff/integ1.toml, 57 min wall on 8 cores (446.8 and 8.4 in the run of ac942d9): more
than the 150 CPU minutes that the specification allows, and the pending row ci_cpu keeps it open
as out of reach with this best figure. Per bench: thd 114.6 CPU minutes, f3db 94.5, the offset
samples 87.4, atten 20.7, start-up 20.9, the model bench 12.5, the three faults 30.3. The records
whose length the specification fixes (f3db, thd and the 30 offset samples, about 370 us of
simulated time over the corners) cost about 55 s of one core a simulated us on this machine, and
runs hardly slow each other, so no spread over cores brings the run within the budget. The
failure note "CI over its CPU budget" records the analysis and the three attempts: fewer runs at a
time, simulator options (every filter bench now steps at most 2 ns, which took a quarter off the
long records; a looser truncation tolerance took 4.4 dB off THD and was not taken) and shorter
records (the f3db record settles 3 us instead of 4).

Other targets: `make synth` writes the capacitor arrays from the coefficient synthesis, `make gmid`
builds the gm/ID tables, `make budget CORNER=tt` prints the error budget from the OTA and gate
benches at a corner, `make gds` draws integrator 1 into build/gds/integ1.gds, `make crossings` runs
the blocks' shortest benches at the crossings of the specification's ranges (outside CI,
doc/crossings.rst), and `make mismatch` runs two f3db records with mismatch (and one without) beside
the budget's prediction (outside CI, doc/mismatch.rst). `make model` builds the model,
`make model-records RUN="..."` runs its long records (doc/model_records.rst), and
`make datasheet RUN="..."` writes the datasheet's table and curves (doc/datasheet.md) from the
last sign-off run and the model.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block: ota, cmfb, tg, clkgen, bias, integ1, integ2, biquad; arrays1.sp and arrays2.sp are generated by design/synth.py |
| benches/ | ngspice testbenches, one per row of the specification and per block, and the model bench's step record |
| model/ | the real-number model (biquad.sv), its Verilator test bench (tb_biquad.sv) and the model bench (bench.py) |
| design/ | gm/ID tables, coefficient synthesis, error budget, and the measurements that turn waveforms into figures |
| layout/ | the gdstk scripts that draw integrator 1: ota.py, switches.py (the CDS and branch gates and the CMFB's), capacitors.py (the common-centroid array) and integ1.py, which joins them |
| signoff/ | the sign-off configurations (gleam_biquad.toml for the filter, integ1.toml for the drawn integrator 1), the locked limits and the pending list |
| tests/ | pytest tests of the measurements and the model, their cases, and the planted faults |
| doc/ | the datasheet and its plots, the design review, the notes on design failures, the crossings, mismatch and model records, and the layout plot |
| tools/ | the CPU-time report of a sign-off run, the writer of the results tables, the finger merger of the extracted netlist, the crossings, mismatch and model-record runners, and the plots' scripts |
