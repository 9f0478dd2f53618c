CI over its CPU budget
======================

The specification's CI allows 150 CPU minutes for the whole run. The CI run of ac942d9 took 446.8
CPU minutes for the filter's configuration and 8.4 for integrator 1's (64 min wall on 8 cores).
The records whose length the specification or the lock fixes took most of it: f3db 123 CPU
minutes, thd 155, the 30 offset samples 84, then atten 29, start-up 21 and the two circuit
faults 22.

Analysis
--------

The records cannot be shortened much. THD is a coherent 256-point FFT at 117.1875 kHz (25.6 us);
gain_50k reads the 50 kHz tone of the f3db record, so that record holds 200 samples (20 us); both
settle 4 us first; the offset is 30 mismatch samples, each settling 2 us from an initial condition
and averaging 8 samples, and the samples of the CI run of ac942d9 still moved by 0.02 to 0.09 mV
between 2.1 and 2.8 us, so its settling is not slack. Four corners each: about 370 us of simulated
time in all.

The whole filter costs about 55 s of one core per simulated us on this machine, 5.5 s a clock
period, against the 0.5 to 1 s a period of the architecture's estimate. One us of the f3db deck at
tt (``rusage all``): 1,676 circuit equations, 5,174 time points of which 1,014 rejected, 4
iterations a point, 2.5 ms of device evaluation and 0.7 ms of factoring an iteration. The
equations are four times the circuit's nodes because the kit's MOSFET models use rbodymod = 1
(three body nodes a device). The time points, about 500 a period against the 200 that the 0.5 ns
step limit forces, follow the clock generator's edges, which ripple through its delay chains
(102 of the filter's 330 MOSFETs) and the switches every half period.

Runs do not slow each other much: the f3db record at tt took 1,328 s with one to seven other runs
going and 1,298 s with five, against 1,750 to 1,978 s in the CI run with eight at a time. So the
run needs about 320 CPU minutes however it is spread over the cores.

Attempts
--------

1. Fewer runs at a time (ee7a3c4, taken back in 625dc06): signoff on four cores. The f3db records
   took 1,482 to 1,533 s against 1,750 to 1,978 s; a run that needs 320 CPU minutes alone cannot
   fit in 150 on any number of cores.

2. Simulator options, each on the f3db and thd records at tt against the run of ac942d9 (f3db
   498.664 kHz, spur -79.2 dBc; THD -71.18 dBc, h2 -109.1, h3 -71.27 dBc):

   - time step limit 1 ns, 2 ns and 4 ns instead of 0.5 ns: f3db took 1,182, 1,108 and 1,087 s
     against 1,298 s (six runs at a time), and read 498.671, 498.662 and 498.667 kHz; THD at 1 ns
     and 2 ns took 1,397 and 1,336 s and read -71.32 and -71.17 dBc. At 2 ns the f3db record at
     ss_cold read 498.909 kHz against 498.898 (1,474 s against 1,978 s in the CI run), THD at
     ff_hot -72.45 against -72.28 dBc (1,547 s against 2,247 s), the third offset sample 0.6747
     against 0.6751 mV and start-up at ss_cold 2.763 us as before. Taken: every filter bench now
     steps at most 2 ns.
   - reltol 5e-4 with the 2 ns limit: f3db 498.214 kHz, THD -72.00 dBc with h2 at -89.2 dBc, in
     1,078 and 1,250 s. Not taken: the CDS nodes need 3e-4 (failure note "Charge lost by the
     simulator on floating nodes") and the gain it buys is small.
   - trtol 14 (default 7) with the 2 ns limit: f3db took 849 s and read 498.301 kHz, spur
     -72.3 dBc; THD took 1,019 s and read -66.79 dBc (h3 -67.58): 4.4 dB worse. Not taken.
   - the same with KLU: THD -66.66 dBc in 785 s. trtol 20, 4 ns and KLU: f3db 497.691 kHz in 673
     s, THD -70.98 dBc but h2 -85.1 dBc and h3 -73.50 dBc in 651 s. Not taken.
   - Gear integration: 3 % slower over the first us. KLU alone: 8 % faster over the first us, and
     changes the numerics. Not taken.

3. Shorter records, each window read again from a record of full length (tt, and ff_hot for THD,
   2 ns steps): the f3db record's 200 samples taken from 2.66 us instead of 4.16 us moved its
   gains by 0.002 dB at most, so it now settles 3 us (23.1 us instead of 24.1 us). THD's 256
   samples taken from 3.16 us read -72.97 dBc at ff_hot against -72.45 dBc, with h2 at -94.5
   against -111.4 dBc, so THD keeps its 4 us. The offset samples keep their 2 us (above). The
   model bench's step record starts its steps after 0.4 us (2.71 us in all).

4. A clock generator with RC delays and 44, then 48, MOSFETs in place of 102 (failure note "Clock generator
   cost in the filter records"). It was timed on the sign-off's own f3db deck at tt, the run.sp and
   cells.spice that ``signoff sim signoff/gleam_biquad.toml f3db --corner tt`` writes, cut to
   1.5 us with ``rusage all`` after the transient. The variants ran side by side, each one ngspice
   with one thread, in five rounds on this machine while other jobs shared its cores:

   - (a) the new clock generator as it is;
   - (b) the ten phases from ideal pulse sources in place of the clock generator's instance, each
     crossing mid-rail where the clkgen bench at tt puts it, with 0.2 ns edges;
   - (b2) as (b), with each complement switching at the same instant as its phase.

   .. list-table::
      :header-rows: 1

      * - variant
        - ngspice time in five rounds
        - accepted time points
        - rejected time points
        - iterations
      * - (a)
        - 11.81, 12.18, 11.20, 14.66, 15.33 s
        - 3,583
        - 1,219
        - 18,867
      * - (b)
        - 7.70, 8.10, 8.09, 9.92, 10.08 s
        - 5,413
        - 393
        - 17,643
      * - (b2)
        - 6.35, 6.70, 6.39, 7.95, 8.49 s
        - 4,145
        - 380
        - 13,974

   (a) took 1.38 to 1.53 times (b), 1.50 at the median, and 1.75 to 1.86 times (b2). Wall times
   were within 0.6 s of ngspice's own. The old generator, run in a sixth round beside (a) and (b),
   took 18.49 s against 11.05 and 7.69 s (2.40 times (b)), with 4,399 accepted points and 24,711
   iterations. These are exactly the counts of the earlier probe that took 114 s, so the same work
   ran about six times faster here. That probe's ideal phases had 3,744 points and 12,806
   iterations, fewer than (b) or (b2), so its 3.6 is not comparable with these ratios.

   The new generator adds 229 circuit equations to the 1,135 of (b). Each iteration of (a) costs
   about 1.4 times one of (b), and its factoring twice as long. Its iterations are 7 % above (b)'s
   although it has a third fewer accepted points, because its own edges arrive unannounced and
   reject about 800 more steps than the pulses' breakpoints do. Taken. The target, (a) within 1.5
   times (b), is met at the median only, with no margin, and not against (b2).

   The pa and pab drivers were then resized for the ADC reading (48 MOSFETs), and the phase and
   complement drivers for the order in which each gate's devices turn off (failure note
   "Complements rising before their phases fall"). The probe was built again from the f3db deck of
   that circuit, with the new reading and the input sources on the vcm source, and (a) and (b) ran
   side by side in ten rounds, one thread each. Rounds 1 to 5 shared the machine with four other
   simulations, rounds 6 to 10 had it to themselves:

   .. list-table::
      :header-rows: 1

      * - variant
        - ngspice time in ten rounds
        - accepted time points
        - rejected time points
        - iterations
      * - (a)
        - 13.38, 15.66, 11.94, 12.22, 11.96, 10.65, 10.51, 10.75, 10.09, 10.53 s
        - 3,816
        - 1,291
        - 20,716
      * - (b)
        - 7.41, 11.13, 7.98, 7.71, 8.09, 7.30, 6.80, 7.10, 6.88, 6.94 s
        - 5,384
        - 461
        - 17,954

   (a) took 1.41 to 1.81 times (b) round by round, 1.51 at the median and 1.54 over the ten rounds
   together (117.7 s against 76.3 s), and 1.54 over the five quiet rounds alone. The target of 1.5
   is missed by about 3 %. The stronger phase drivers that the distortion needed cost about 6 %
   more iterations than the first RC cut, which had met 1.5 at its median. The old generator took
   2.16 times (b) in the earlier five rounds.

5. bypass=1, on full-length records of the first RC clock generator (before the complement-order
   fix), each with the configuration and with a copy at "reltol=3e-4 bypass=1" (signoff sim of
   the f3db and thd benches at tt and ff_hot):

   .. list-table::
      :header-rows: 1

      * - record
        - without bypass
        - with bypass=1
      * - f3db at tt
        - 495.925 kHz
        - 496.645 kHz
      * - f3db at ff_hot
        - 498.046 kHz
        - 499.231 kHz
      * - THD at tt
        - -66.89 dBc
        - -63.99 dBc
      * - THD at ff_hot
        - -62.10 dBc
        - -57.40 dBc

   f3db moved by 0.15 to 0.24 % and THD by 2.9 to 4.7 dB, against the 0.01 % and 0.3 dB that the
   records may move, so bypass=1 was not taken and the offset and start-up records were not run
   with it. The k3_same_side fault moved from the atten record (four records of 5.3 us) to the
   model bench (four short records of 2.71 us and the block benches), which reads the slip as the
   transistors' f3db 6 % above the model's (signoff sim of the model bench at tt with the patch:
   530.19 against 499.27 kHz).

Result
------

With the RC clock generator and reltol 1e-4, runtimes.py summed (seconds from each deck written to
its log written, one ngspice thread each):

.. list-table::
   :header-rows: 1

   * - run
     - gleam_biquad
     - integ1
     - wall
   * - CI run of babe54f, other simulations of this issue sharing the machine part of the time
     - 176.8
     - 4.4
     - 28 min 36 s
   * - CI run of 789db95, more of them sharing it
     - 195.3
     - 4.3
     - 29 min 35 s
   * - release runs of 789db95, nothing else running
     - 137.0
     - 4.0
     - 19 min 9 s and 1 min 7 s
   * - CI run of 789db95, nothing else running
     - 120.1
     - 3.8
     - 19 min 45 s

The figures are wall seconds of each run, so a run also counts the time it waits while other
processes hold the machine's eight cores; the shell's user time of the CI run of 789db95 was 162.4 CPU minutes against its
199.6 summed. With nothing else running, per bench (the last CI run of 789db95): thd 32.8 CPU
minutes, the offset samples 27.5, f3db 24.9, start-up 7.2, atten 6.1, the model bench 5.3, the
faults 11.8 (k3_same_side 5.3, k6_extra_units 5.3, clkgen_early_feedback 1.2), the block and loop
benches 4.5.
Against the 393.2 of the CI run of 805626e that is 0.31 times, with the RC clock generator, the k3
fault moved to the model bench and reltol tightened from 3e-4 to 1e-4 in between. The CI run of 789db95 with nothing else
running came to 123.9 CPU minutes in all, within the 150, and ci_cpu left signoff/pending. The
later blocks (integrator 2, the bias and the clock generator drawn, the power-down benches) add to
it, so each CI run is measured with nothing else running on the machine.

Integrator 2 and the bias extracted
-----------------------------------

The first CI run with integrator 2 and the bias extracted (74783b1, nothing else running) summed
178.1 CPU minutes for the filter's configuration, its k3 and k6 faults failing in seconds because
their patches reached the schematic but not the layout (fixed in 25b35eb): thd 56.2, f3db 44.5,
the offset samples 40.3, against 32.8, 24.9 and 27.5 before. A 1.5 us record of the f3db deck at
tt took the same 28,900 to 29,700 Newton iterations either way, and 37.3 s with every coupling of
the extractions against 23.6 s before integrator 2 and the bias were drawn, side by side: the cost
was in factoring the matrix that their couplings fill. With each coupling under 0.1 fF moved to vss at both its
nets (tools/merge_fingers.py, 142 of integrator 1's, 162 of integrator 2's and 121 of the bias's)
the record took 25.0 s side by side with 36.2 s; under 0.5 fF, 22.5 s. The 0.1 fF cut moved
integ1_dc_gain by at most 0.007 % and integ2_dc_gain by at most 0.026 % at tt and ff_hot, the 0.5 fF
cut by 0.18 % and 0.20 %, so the cut is at 0.1 fF. The CI run of 25b35eb, with the cut and the two
faults drawing integrator 2 again, summed 168.9 CPU minutes for the filter's configuration, 4.4
for integrator 1's, 2.4 for integrator 2's and 0.0 for the bias's: 175.7 in all, 27 min 48 s wall,
with nothing else running. On the long records the cut took back only about a tenth (thd 51.5
against 56.2, f3db 36.6 against 44.5, the offset samples 36.9 against 40.3), less than the third
of the 1.5 us probe, and the two faults now draw and extract integrator 2 again and run the model
bench (7.3 and 6.8 minutes). The CI run of 00be05f (documents only changed) gave the same figures in
149.7 + 3.5 + 2.2 + 0.0 = 155.4 CPU minutes and 24 min 39 s, nothing else running: thd 44.0, f3db
34.9, the offset samples 30.4. The run is over 150 and under 200, and ci_cpu is pending again
with the better figure; a cut at 0.5 fF, which the gains' 0.2 % move ruled out above, or the couplings of
integrator 1's and 2's arrays drawn with more space, are what remains to try.

The clock generator extracted and the power-down benches
--------------------------------------------------------

The CI run of 41819ec (documents only changed again) summed 141.7 + 3.3 + 2.1 + 0.0 = 147.1 CPU
minutes with the same figures, so the sums of two quiet runs of one tree differ by about a tenth.
With the clock generator drawn and extracted under every filter row and the power-down benches
added, the CI run of 88ec995 (fresh clone, nothing else running) summed 157.6 for the filter's
configuration, 2.2 for the clock generator's, 3.5 for integrator 1's, 2.3 for integrator 2's and
0.0 for the bias's: 165.6 CPU minutes in all, 26 min 38 s wall. Per bench: thd 42.0, the offset
samples 34.1, f3db 33.1, the new wake-up bench 10.1, start-up 8.3, atten 7.8, the model bench 6.1,
the faults 12.8 (k3_same_side 5.3, k6_extra_units 5.3, clkgen_early_feedback 2.2, which now draws
and extracts the clock generator again). Against 41819ec the extracted clock generator added
little to the long records (thd 42.0 against 41.9, f3db 33.1 against 31.5, the offset samples 34.1
against 30.3); the wake-up bench is most of the rise. The CI run of 335bdb3, in which only the
wake-up bench's reading of its held current had changed, summed 135.8 + 2.1 + 3.3 + 2.2 + 0.0 =
143.4 CPU minutes in 23 min 26 s, nothing else running: thd 37.2, f3db 29.0, the offset samples
26.6, wake-up 8.9, the faults 12.7. The CI run of d172000, which changed only documents and the
run comparison tool, gave the same figures in 136.9 + 2.0 + 3.3 + 2.1 + 0.0 = 144.3 CPU minutes
and 23 min 35 s. Two runs of the tree are within the 150 with about 4 % to spare and the run
before them was a tenth over, so ci_cpu left signoff/pending. The spread between quiet runs of
one tree stays about a tenth.

The probe with every block drawn
--------------------------------

The probe of attempt 4 was built again from the sign-off's f3db deck at tt of eff7a19 (the run.sp
and cells.spice of its CI run), cut to 1.5 us with ``rusage all`` after the transient. That deck
holds integrators 1 and 2, the bias and the clock generator from their merged extractions, with
the power-down devices. The variants:

- (a) the deck as signed off, with the clock generator's extraction;
- (a2) the same deck with the generator's schematic (cells/clkgen.sp) in place of its extraction;
- (b) the ten phases from ideal pulse sources in place of the generator, each crossing mid-rail
  where the extracted generator puts it in a 1.5 us record of (a), with 0.2 ns edges.

Each ran as one ngspice with ``set num_threads=1`` in a .spiceinit beside its deck, side by side,
with nothing else on the machine's eight cores. This ngspice takes two OpenMP threads unless
num_threads is set, and OMP_NUM_THREADS=1 does not change that: five rounds run with it alone took
twice their elapsed time in user time. The rounds of attempt 4 do not record how their thread
count was set.

.. list-table::
   :header-rows: 1

   * - rounds
     - (a)
     - (a2)
     - (b)
     - (a) / (b)
   * - ten, (a), (a2) and (b) side by side, one thread each
     - 235.9 s
     - 238.0 s
     - 160.3 s
     - 1.47 over the ten, 1.48 at the median, 1.38 to 1.55 by round; (a2) 1.48, and 1.49 at the median
   * - ten, (a) and (b) side by side, one thread each
     - 235.4 s
     - not run
     - 158.1 s
     - 1.49 over the ten, 1.48 at the median, 1.46 to 1.57 by round
   * - five, (a), (a2) and (b) side by side, two threads each
     - 110.5 s
     - 109.0 s
     - 76.8 s
     - 1.44; (a2) 1.42

(a) accepted 5,333 time points and rejected 1,879 in 28,185 iterations; (b) accepted 6,488 and
rejected 791 in 22,835. Each iteration of (a) took 0.42 ms of device evaluation and 0.25 ms of
factoring, against 0.34 and 0.21 ms for (b).

The target, (a) within 1.5 times (b), is met, with about 1 % to spare over ten rounds. The
generator itself did not get cheaper. The power-down gate added four MOSFETs, and (a)'s iterations
are now 1.23 times (b)'s against 1.15 in attempt 4. The ratio fell because the rest of the deck
grew: (b) took 15.4 s a round with two threads and 16.0 s with one, where attempt 4's took 6.8
to 7.3 s in its quiet rounds, because integrator 2's and the bias's extractions and their
couplings now sit in the matrix. So an iteration of (a) costs 1.19 times one of (b), against
1.34 before. clkgen_probe left signoff/pending.

A slow run of the same tree
---------------------------

The CI run of 807526e, whose circuits and benches are those of eff7a19 (documents and the pending
list changed), summed 150.9 + 2.1 + 3.3 + 2.1 + 0.0 = 158.4 CPU minutes in 25 min 38 s, nothing
else of this session running, with every figure as before. Every bench took about a tenth longer
than in the run of eff7a19 (145.8): thd 42.2 against 38.0, f3db 32.0 against 28.8, the offset
samples 29.4 against 28.1, wake-up 10.0 against 9.1, start-up 7.6 against 7.1, atten 7.6 against
6.8; the shell's user time was 160.4 minutes against 148.6. The probe deck (b) above took 16.0 s
before the run and 15.6 to 16.4 s after it, whether one, four or eight ran at once, so the runs do
not slow each other here and the machine itself was slower during that run. Of six runs of these
circuits and benches, four came within the 150 (143.4, 144.3, 143.4, 145.8) and two went over
(165.6, 158.4). ci_cpu is pending again with the figure of 807526e. The CI run of 4a33bd6, in
which only the loop and noise benches' gates and input resistors changed, took 140.7 + 2.1 + 3.3 +
2.1 + 0.0 = 148.2 in 24 min 5 s: thd 38.6, f3db 29.6, the offset samples 28.4. The CI run of
88f7063, documents only, gave the same figures in 148.2 + 2.0 + 3.5 + 2.2 + 0.0 = 155.9 in 25 min
20 s: thd 40.5, f3db 31.3, the offset samples 29.5, wake-up 10.1. The CI run of 7f9009d,
documents only again, gave them in 139.9 + 2.1 + 3.4 + 2.2 + 0.0 = 147.6 in 24 min 6 s: thd 38.5,
f3db 29.7, the offset samples 27.7, and that of 9408650 in 136.3 + 2.0 + 3.2 + 2.1 + 0.0 = 143.6
in 23 min 29 s. Seven runs of ten came within the 150 and three went over; every one stayed under
the 200. The release runs of 88f7063 on the
clone of its CI run, one after another with nothing else running, ended SIGNOFF PASS for every
configuration: the filter's (spec 38 of 38, faults 3 of 3) in 21 min 37 s and 151.7 CPU minutes,
integrator 1's in 56 s and 3.3, integrator 2's in 35 s and 2.2, the bias's in 4 s and 0.0 and the
clock generator's in 37 s and 2.1.

The generator's share was looked at once more on the probe deck, each variant run side by side
with (a2) and (b), one thread each. With the ADC phase's gates (10 MOSFETs) replaced by ideal
sources the deck took 23.7 s against 25.1 s for (a2) and 16.7 s for (b); with the lag stages (20
MOSFETs) replaced, 24.5 s; with both, 23.9 s. With only the phase and complement drivers replaced
(every output ideal, the generator's inner stages still switching), it took 29.7 s, more than
(a2). 10 to 20 fF added to the inner nodes (ck and ckb, the restoring inverters' outputs, the
predrivers' outputs, the ADC phase's nor) moved the time by 1.2 % at most. So the cost lies in the
chain from the clock gate through the gap delays to the phase drivers, and none of these changes
bought the tenth that the budget would need on a slow day.

A machine twice as slow
-----------------------

The CI run of b2f07ff, on a fresh clone with nothing else running, summed 287.0 + 3.0 + 4.7 +
3.0 + 0.0 = 297.7 CPU minutes in 45 min 17 s, and the shell's user time was 301.5 minutes. Its
circuits and extractions are those of 4a33bd6 (Magic's extraction of both integrators is the same
to the byte), and its f3db record gained only the 2.5 MHz tone of atten_2m5. Both f3db decks at
tt, cut to 6 us and run side by side, accepted 21,236 and 21,192 time points in 152.6 and 154.0 s,
so the tone costs no time. Every bench took about twice as long as in the run of 4a33bd6: thd 76.3
against 38.6, f3db 57.9 against 29.6, the offset samples 58.1 against 28.4, wake-up 21.1 against
8.9, start-up 17.0 against 7.4, atten 16.8 against 6.8. One offset sample of the run, run again
alone on the idle machine after CI, took 85.6 s, against 126.0 s in the run and about 57 s a sample
in the run of 4a33bd6. So this session's machine (8 cores of a 2.6 GHz Xeon under KVM) runs the
same records about 1.5 times as slowly alone, and its runs slow each other by about 1.5 times
again when eight share its cores. At this speed the whole run would take about 150 minutes on 2
cores, over CI's 120. Nothing in the project was changed for it; ci_cpu is pending with this
figure.
