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
<!-- results end -->

The sampled figures (f3db, gain_50k, thd, atten_2m5, offset and startup) are read from the filter
output 1 ns before p1 falls, not yet from the ADC's sampling capacitor. The design review,
section "Review of the first landing" (finding F1), measured the capacitor after its gate opens
at 0.5 to 1.5 % above that reading, which would take gain_50k to +0.13 dB at ff_hot, so these figures flatter the filter until the phasing and the
benches are changed. signoff/pending lists this with the other open items.

On one core, ngspice takes about 1.6 s per clock period of the whole filter (the f3db record at tt,
241 periods in 396 s, `signoff sim` on this machine).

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
connected on p1 and reset to vcm on p2. At tt, p1 rises 4.6 ns after clk rises and falls 1.7 ns
after clk falls (clkgen bench, `signoff sim` at tt); row clk_phase1 holds that fall within 5 ns at
every corner, so an ADC timed from clk alone also samples at the end of phi1.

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

The whole run takes about 120 CPU minutes, which is 20 minutes on 8 cores. It prints the CPU time
of every bench and corner, and then signoff/pending.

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
