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

clk ---> [clkgen] ---> p1 p1d p2 p2d and complements
ibias -> [bias] -----> vbn vbp vbcn vbcp vcmref
```

## Results

The table below is the last whole sign-off run of this checkout (`make test` in a fresh clone),
written by tools/results_table.py from that run's spec/values.csv and spec/table.md. Every figure
comes from transistor schematics with estimated wiring (source: schematic), because no block is
drawn yet. Each row is judged at tt, ss_cold (ss, 1.71 V, -40 C), ss_hot (ss, 1.71 V, 85 C) and
ff_hot (ff, 1.89 V, 85 C), with the capacitors of the same corner, except where the corners column
names fewer. The offset row is the mean plus and minus three sigma of 30 fixed-seed mismatch
samples at tt. The noise row is a stretch row and an estimate from .noise plus kT/C, because
ngspice has no periodic noise analysis.

<!-- results: written by tools/results_table.py from a sign-off run; do not edit -->

Run: `bash .ci/run` on a fresh clone of 2a59695 with an empty HOME, 2026-12-24, 8 cores: SIGNOFF OPEN, 134 CPU minutes, 19 min 22 s

| row | limit | unit | tt | least | greatest | corners | source | status |
|---|---|---|---|---|---|---|---|---|
| f3db_tt | 485 to 515 | kHz | 499.05 | 499.05 | 499.05 | tt | schematic | met on the schematic |
| f3db | 485 to 515 | kHz | 499.05 | 499 | 499.26 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| gain_50k | -0.1 to 0.1 | dB | -0.001375 | -0.002158 | 0.001024 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| thd | at most -60 | dBc | -72.891 | -83.938 | -72.464 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| atten_2m5 | at least 26 | dB | 33.96 | 33.96 | 33.994 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| offset | -3 to 3 | mV |  | -0.90622 | 0.96115 | tt, 3sigma of 30 samples | schematic | met on the schematic |
| pm_ota | at least 60 | deg | 94.351 | 90.106 | 102.68 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| pm_cmfb | at least 45 | deg | 99.782 | 94.945 | 118.16 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| power | at most 4.5 | mW | 2.3612 | 2.3612 | 2.3612 | tt | schematic | met on the schematic |
| startup | at most 10 | us | 2.5608 | 2.5606 | 2.7611 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| model_f3db | -1 to 1 | % | | | | | | not measured |
| noise | at most 200 | uVrms | 204.78 | 204.78 | 237.75 | ff_hot ss_cold ss_hot tt | schematic | missed on the schematic (stretch) |
| tg_ron | at most 2500 | ohm | 962.47 | 678.96 | 2143.3 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_gap12 | at least 1 | ns | 1.8901 | 1.6254 | 2.4468 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_gap21 | at least 1 | ns | 1.8904 | 1.6241 | 2.4477 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_gap12b | at least 1 | ns | 1.8352 | 1.5657 | 2.3921 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_gap21b | at least 1 | ns | 1.8353 | 1.5641 | 2.3928 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_lag1 | 0.5 to 2 | ns | 1.0849 | 0.9369 | 1.4411 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_lag2 | 0.5 to 2 | ns | 1.0849 | 0.9374 | 1.4414 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_phase1 | 0 to 5 | ns | 1.6861 | 1.4924 | 2.2267 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_edge | at most 0.5 | ns | 0.22546 | 0.20561 | 0.27226 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| clk_skew | at most 0.3 | ns | 0.0335 | 0.0289 | 0.0538 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| ota_gain | at least 60 | dB | 65.748 | 64.371 | 66.186 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| ota_slew | at least 50 | V/us | 98.867 | 81.152 | 107.79 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| ota_ugf | at least 55 | MHz | 75.091 | 65.811 | 131.01 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| ota_settle | at most 40 | ns | 24.989 | 23.13 | 31.238 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| pm_ota_hold | at least 45 | deg | 81.904 | 72.413 | 83.238 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| pm_ota2 | at least 60 | deg | 94.678 | 91.436 | 111.07 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| pm_ota2_hold | at least 45 | deg | 70.072 | 65.622 | 71.458 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| pm_ota_dc_paths | at most 1 | deg | 0.0893 | 0.0039 | 0.0893 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| pm_cmfb_hold | at least 45 | deg | 100.1 | 79.778 | 100.1 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| pm_cmfb2 | at least 45 | deg | 100.24 | 95.135 | 123.12 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |
| pm_cmfb2_hold | at least 45 | deg | 81.289 | 74.308 | 81.289 | ff_hot ss_cold ss_hot tt | schematic | met on the schematic |

Verdict: SIGNOFF OPEN gleam_biquad (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

<!-- results end -->

The sampled figures (f3db, gain_50k, thd, atten_2m5, offset and startup) are read from the filter
output 1 ns before p1 falls, not yet from the ADC's sampling capacitor. The design review,
section "Review of the first landing" (finding F1), measured the capacitor after its gate opens
at 0.5 to 1.5 % above that reading, which would take gain_50k to +0.13 dB at ff_hot, so these
figures flatter the filter until the phasing and the benches are changed. signoff/pending lists
this with the other open items.

ngspice takes about 1.8 s of one core per clock period of the whole filter: the f3db record at tt
is 241 periods and took 424.1 s in the run named above the table, with eight runs sharing the
machine's eight cores.

## Using the filter

| port | direction | description |
|---|---|---|
| vinp, vinn | in | differential input, common mode at vcm, driven through about 100 ohm a side |
| voutp, voutn | out | differential output, valid at the end of phi1 |
| clk | in | 10 MHz sample clock; phi1 runs while clk is high |
| p1, p1b, p2, p2b | out | the early phases and their complements, for the ADC's sampling network |
| ibias | in | 10 uA sunk from this pin |
| vcm | in | common-mode reference at vdd/2 |
| vdd, vss | supply | 1.71 to 1.89 V |

The output carries the OTA offset of integrator 2 during phi2, so your ADC must sample at the end
of phi1, on the falling edge of p1. Its sampling capacitor (1 pF a side in the testbenches) is
connected on p1 and reset to vcm on p2. At tt, p1 rises 4.63 ns after clk rises and falls 1.69 ns
after clk falls (clkgen bench in the run named above the table); row clk_phase1 holds that fall
within 5 ns at every corner (1.49 to 2.23 ns in that run), so an ADC timed from clk alone also
samples at the end of phi1.

## Commands

You need ngspice 45, Python 3 with its venv module, GNU make, the sky130A PDK under $PDK_ROOT,
and the sign-off command `signoff`, which judges every figure against the specification. Only a
last line of SIGNOFF PASS means the design is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list in signoff/pending. Each make target first sets up its own Python
environment in build/venv, with the packages of requirements.txt (numpy and pytest) from PyPI.

Run the whole filter at the typical corner on its multitone stimulus and print its main figures:

    make run

Pass the tests (the measurement tests, then every sign-off configuration in signoff/, whole):

    make test

The whole run took 134 CPU minutes, 19 min 22 s on 8 cores (the run named above the table). It
prints the CPU time of every bench and corner, and then signoff/pending.

Other targets: `make synth` writes the capacitor arrays from the coefficient synthesis, `make gmid`
builds the gm/ID tables, and `make budget CORNER=tt` prints the error budget from the OTA and gate
benches at a corner.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block: ota, cmfb, tg, clkgen, bias, integ1, integ2, biquad; arrays1.sp and arrays2.sp are generated by design/synth.py |
| benches/ | ngspice testbenches, one per row of the specification and per block |
| design/ | gm/ID tables, coefficient synthesis, error budget, and the measurements that turn waveforms into figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| doc/ | the design review and the notes on design failures |
| tools/ | the CPU-time report of a sign-off run and the writer of the results table above |
