Design review
=============

The plan of gleam-biquad was reviewed before any circuit was drawn. The reviewers worked concrete
cases through the plan by hand and reported only faults they could show. A second reading of the
plan added two cases (C1 and C2). Each finding is listed below with the fix that the design
carries and the bench, test or run that covers it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Standard-threshold switches near vdd/2 at ss_cold measure 4.8 to 30 kohm, so the largest
       branch cannot settle in one phase and fc moves by several percent.
     - Every switch is a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt. Branches of 14 or
       more units use two gates in parallel on each switch that carries their charge.
     - The tg bench (row tg_ron, every corner); f3db and thd at ss_cold; the gate RC line of the
       error budget.
   * - R2
     - serious
     - With the switches held, the summing nodes, OTA inputs and cmc touch only capacitors, so an
       AC bench would measure a margin at a dead bias point.
     - The loop benches add DC paths with one RC for every capacitor and a vcm - vcmref source
       across the CMFB sense capacitors. They print the operating point and stop when an output
       common mode is more than 25 mV from vcm.
     - pm_ota and pm_cmfb at every corner; row pm_ota_dc_paths holds the margin change to 1 deg
       when the DC paths are made ten times weaker.
   * - R3
     - serious
     - Gate charge left on S1 over a one-unit k4 gives an offset of 4 to 6 mV at 3 sigma.
     - k1 = k4 = 20 units and C_E of integrator 1 = 24 units, because simulation showed that the
       gate charge left on G1 dominates. The top-plate switches to vcm, which only sample, use
       one gate.
     - The offset row (30 fixed-seed samples at tt); design/budget.py prints the predicted
       3 sigma beside it.
   * - R4
     - serious
     - One-unit k1 and k4 give about 317 uVrms of kT/C against the 200 uVrms stretch limit.
     - The same scaling as R3.
     - The noise bench at every corner; design/synth.py prints the kT/C of every branch.
   * - R5
     - serious
     - The planned records would take about 224 CPU minutes, over the CI limit.
     - One multitone record for fc, offset samples started from an initial condition, a minutes
       limit on every bench and faults aimed at short rows.
     - CI prints the run time of every bench and corner.
   * - R6
     - minor
     - In its sampling phase integrator 2 has a larger feedback factor and a lighter load, so an
       OTA with 65 deg while integrating keeps about 36 deg there.
     - Rows pm_ota_hold and pm_ota2_hold hold both sampling phases to 45 deg. The OTA's cascode
       length was chosen for the sampling phase.
     - pm_ota prints both phases of both integrators at every corner.
   * - R7
     - minor
     - With the feedback of the clock generator taken from the early phases, p1d can still be high
       when p2 rises, so signal charge of k1 reaches C_A.
     - The non-overlap is counted from a delayed phase falling to the opposite early phase rising,
       at least 1 ns, and the latch senses the delayed phases (it holds each gap capacitor on
       p2db or p1db, the complements of p2d and p1d).
     - The clkgen bench prints all four gaps (rows clk_gap12 to clk_gap21b); the planted fault
       clkgen_early_feedback moves the feedback back and fails clk_gap12b.
   * - R8
     - minor
     - The power split was summed wrongly (3.2 mW, not 3.5 mW).
     - The budget reads 3.2 mW with 1.3 mW of margin.
     - The power row at tt; the ota bench prints the current of one OTA and the clkgen bench its
       power.
   * - R9
     - minor
     - An NMOS input pair at a common mode of vdd/2 leaves its tail 70 to 130 mV at ss_cold.
     - The input pair is nfet_01v8_lvt with L = 0.35 um.
     - The ota bench prints the tail margin (123 mV at ss_cold); the loop benches print the tail,
       sink and folding-source voltages at every corner.
   * - C1
     - serious
     - The ADC has no signal that tells it when the output is valid. A bench that reaches inside
       the filter for p1 hides a wrong clock polarity, and the ADC would read the OTA offset of the
       sampling phase.
     - The filter brings out p1, p1b, p2 and p2b. phi1 runs while clk is high and the output is
       valid at the end of phi1. The benches drive their ADC network and take their samples from
       those ports only.
     - Every filter bench drives its ADC network from the p1 and p2 ports and samples 1 ns
       before the p1 port falls. Row clk_phase1 holds the fall of p1 within 5 ns after the fall
       of clk at every corner (1.49 to 2.23 ns in the CI run of d8a2529), so a clock generator
       that ran phi1 while clk is low would fail it.
   * - C2
     - serious
     - A Tian probe needs a break in series with the loop, which a single output pin of the drawn
       integrator cannot give, so the extracted margins could not be measured.
     - Integrator 1 (and 2) has separate pins for the OTA outputs (o1p, o1n) and for the C_A and
       CMFB side (v1p, v1n), joined in the filter top. S, G and cmc are pins as well, for the
       DC paths.
     - pm_ota and pm_cmfb insert their probes between those pins.

Review of the first landing
---------------------------

A later review read the landed cells, benches and sign-off waveforms at d2fd09e for faults that
the benches could not show, and checked each by simulation of those netlists. The figures of the
failing cases below are the review's; they were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The figures are read from the output 1 ns before p1 falls, but the ADC keeps what its
       capacitor holds after its gate opens on that edge, when integrator 2's summing-node gates
       open too. The held value is 1.0109 (tt), 1.0054 (ss_cold) and 1.0146 (ff_hot) times the
       value read, a gain of up to +0.13 dB, and THD -66.9 dBc at tt.
     - The clock generator brings out pa, which falls 1.4 to 2.3 ns before p1 over the corners.
       The ADC network of the benches samples on its bottom plate, whose gate to vcm opens on
       pa; the top-plate gate follows on p1, and p2 resets both plates. design/fft.py reads the
       charge held between the plates (see the failure note "ADC sample moved by its own gate"),
       since F9 between the fall of pa and the fall of p1. The README names the ports.
     - Every sampled row (f3db, gain_50k, thd, atten_2m5, offset, startup) at every corner on the
       extracted integrator 1; rows clk_adc_lead and clk_adc_gap on the clkgen bench.
   * - F2
     - serious
     - `make test` on a fresh machine found no pytest.
     - Every make target sets up build/venv from requirements.txt first.
     - CI with an empty HOME, which runs `make test` only.
   * - F3
     - serious
     - CI used 143 of its 150 CPU minutes before any extraction.
     - Row gain_50k reads the 50 kHz tone of the f3db record, and the separate gain record is gone
       (26 CPU minutes in the review's run). The CI run of d8a2529 still took 141.4 CPU minutes
       (the f3db record at tt alone 494.5 s). The records were then shortened where the figure
       allows (atten settles 2 us, offset reads 8 samples per run, start-up runs 6 us, supply
       4 us), the extraction is simulated with its parallel fingers merged (failure note
       "Extracted fingers doubling the simulation time"), and the layout fault is caught by LVS.
       Not met: the CI run of ac942d9 took 446.8 + 8.4 CPU minutes on this machine. Every
       filter bench then stepped at most 2 ns and the f3db record settled 3 us; the CI run of
       805626e took 393.2 + 7.7, the records of fixed length (f3db, thd, offset) 297 of them.
       The whole filter costs about 55 s of one core a simulated us and runs hardly slow each
       other, so the row ci_cpu stood as out of reach with that figure after three recorded
       attempts (failure note "CI over its CPU budget"), until the RC clock generator (F16) and
       the thinned extractions brought the CI runs of 335bdb3 and d172000 to 143.4 and 144.3
       CPU minutes. Runs of the same circuits took 143.4 to 165.6 (148.2 in the CI run of
       4a33bd6, 155.9 in that of 88f7063, 147.6 in that of 7f9009d, 143.6 in that of
       9408650), and the CI run of b2f07ff took 297.7 on a machine that ran every bench about
       twice as slowly. ci_cpu is pending again with those figures.
     - CI prints the CPU time of every bench and corner.
   * - F4
     - serious
     - The filter samples its input, so 9.6875 MHz at 1 Vpp comes out at 312.5 kHz at -0.73 dB.
     - The atten record adds a 9.6875 MHz tone of 0.5 Vpp and prints its image at 312.5 kHz as
       the project's stretch row image_gain. The README names a continuous-time pre-filter.
     - Row image_gain (stretch) at every corner.
   * - F5
     - minor
     - The OTA block bench loads the OTA with a network that matches no version of integrator 2.
       On the real one the crossover is 49 to 56 MHz, below the 55 MHz of row ota_ugf.
     - The ota bench builds both phases' networks from the unit counts of integrator 2. On them
       ota_ugf failed (50.6 MHz at ss_hot), so the OTA grew from 13 to 16 fingers a side (failure
       notes "OTA bandwidth on integrator 2's real network" and "OTA common mode after the scaling
       and the layout").
     - Rows ota_gain, ota_ugf, ota_slew and ota_settle at every corner.
   * - F6
     - minor
     - THD moves with reltol on the floating CDS nodes: -72.5 dBc at 3e-4 and -73.3 at 1e-4
       (ff_hot).
     - Run again on the final circuit with integrator 1 extracted: -72.28 dBc at 3e-4 and -73.09
       at 1e-4, 0.80 dB apart, so the configuration stays at 3e-4 (README, "Simulator
       tolerance"). With every filter bench stepping at most 2 ns: -72.45 dBc at 3e-4 (CI run of
       805626e) and -73.04 at 1e-4, 0.59 dB apart. With the RC clock generator: -73.77 dBc at
       3e-4, -77.48 at 1e-4 and -76.50 at 5e-5 (signoff sim of the thd bench at ff_hot), so the
       configuration now runs at 1e-4.
     - signoff sim of the thd bench at ff_hot at reltol 3e-4 and 1e-4; the thd deck of the CI run
       of 805626e at ff_hot run again at 1e-4.
   * - F7
     - minor
     - The k3_same_side fault patch applied only with fuzz.
     - Regenerated against the current integrator 2.
     - The fault check of every sign-off run.
   * - F8
     - minor
     - Each phi1 opens with the output falling 50 to 70 % toward vcm, and OTA 2 slews back for
       about 20 ns of the 46 ns phase.
     - None needed: the OTA's 23 % more current also shortens the slewing.
     - The filter rows at ss_hot and every other corner on the extracted integrator 1.

Review of the second landing
----------------------------

A review of the landing at fc8bba6 read the cells, the benches, the extracted integrator 1, the
model bench and the sign-off waveforms, and timed the f3db deck in variants. The figures of the
failing cases are the review's, except where the fix names a run of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F9
     - serious
     - Every sampled figure was read midway from the fall of pa to the rise of p2, after p1 has
       fallen and opened the ADC's top-plate gate, so that gate's charge and the junctions on the
       top node moved the sample. THD read 3.5 dB worse than before p1 falls at tt, and an ideal
       output through the benches' network read +0.0145 dB and -76.7 dBc.
     - design/fft.py reads every sample midway between the fall of pa and the fall of p1, and the
       benches write p1 in place of p2. The ADC network is one file (benches/adc.sp) that the
       harness and the test share. The clock generator drives pa in two stages and pab in one so
       that the bottom-plate gate's pmos turns off last (failure note "ADC sample moved by its
       own gate").
     - tests/test_adc_reading.py: an ideal 1 Vpp output through the network must read 0 dB within
       0.002 dB and THD below -85 dBc; every filter bench at every corner.
   * - F10
     - minor
     - benches/integ1.sp read integrator 1's output 1 ns before p2 falls, with a k5 load that had
       no gates, so integ1_dc_gain never saw the edge where integrator 2 samples it.
     - The bench carries integrator 2's k5 branch on its own gates and phases, and reads the gain
       at the fall of p2 (failure note "Integrator 1's gain read away from integrator 2's sample");
       the gates are tg's two devices under the bench's own name, so the row is judged on the
       extraction (failure note "Integrator 1's gain bench held to the schematic by its own load").
     - integ1_dc_gain at every corner, in the whole run of signoff/integ1.toml;
       tests/test_bench_gates.py.
   * - F11
     - minor
     - The model settled every phase for a fixed 46 ns.
     - The model bench runs the clkgen bench at its corner and settles phi1 and phi2 for its
       high1_ns and high2_ns (failure note "Model parameters fixed across the corners").
     - model_f3db and model_fc at every corner.
   * - F12
     - minor
     - benches/tg.sp read its on-resistance at 0.9 V at every corner.
     - It reads ron_vcm_ohm at half the corner's supply, which the model bench takes.
     - tg_ron and model_f3db at every corner.
   * - F13
     - minor
     - The power row left out the vcm pin's power.
     - benches/supply.sp adds the power that the vcm source delivers into the pin through a 0 V
       source in front of it.
     - power.
   * - F14
     - minor
     - The input sources were referenced to the filter's vcm pin, after its 50 ohm, so the input
       common mode followed the pin's ripple and hid common-mode to differential conversion.
     - Every input source of the filter benches and of benches/integ1.sp is referenced to the vcm
       source (vcmsrc). The second harmonic of the thd record at tt rose from -122.0 to
       -110.7 dBc with it (signoff sim, this issue's work). The held bench of the loop and noise
       rows (benches/held.sp) returned its input resistors to the vcm pin; they now return to
       vcmsrc too, which moved pm_ota at tt from 87.9522 deg (CI run of 807526e) to 87.9526 deg
       (CI run of 4a33bd6) and left noise at 196.309 uVrms.
     - Every filter bench at every corner, and the loop and noise benches.
   * - F15
     - minor
     - design/synth.py gave C_E two kT/C samples a period, and the reviewer could not settle
       whether that double-counted.
     - ktc_samples in design/synth.py counts the samples of each capacitor per phase from its
       charge islands: each C_E is sampled once a period. Its noise charge now lands on G with the
       complement on S, where the opened short leaves it (failure note "Noise counted twice").
     - tests/test_noise.py (the count, and the landing against the charge equations); the noise
       row at every corner.
   * - F16
     - serious
     - CI cost 320 to 393 CPU minutes, so it could not finish within CI's 120 minutes on a
       2-core machine. The clock generator's 102 MOSFETs, switching stage after stage around each
       edge, took about two thirds of every filter record.
     - A clock generator of 48 MOSFETs with its gaps and lags set by res_high_po into MIM
       capacitors, each read by one restoring inverter. On the 1.5 us probe of the f3db deck at tt
       it took 1.54 times the ideal phases over ten rounds side by side when first built, and 1.47
       to 1.49 times with every block drawn, against the 1.5 aimed at (failure note "CI over its
       CPU budget"); the old one took 2.16 times. bypass=1 moved the
       records too far and was not taken. The k3_same_side fault moved from the atten record to
       the model bench's short record, where it reads f3db 6 % high.
     - CI's CPU total, bench by bench, in every CI run; the probe, recorded in the failure note.
   * - F17
     - serious
     - On a fresh clone, ``make run`` set up its venv and stopped because the merged extraction
       of integrator 1 was missing.
     - The run target depends on build/extracted/integ1_merged.spice, as the signoff target does.
     - .ci/run checks on its clean clone that ``make --dry-run run`` plans the extraction before
       the simulation; ``make run`` on a fresh clone with an empty HOME.

Review of the plan's new parts
------------------------------

A review of the plan for the second clock generator, the blocks still to be drawn and the
power-down mode worked its cases by hand arithmetic and from the kit's model files. The figures
of the failing cases are the review's.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - The records, three new configurations and the power-down benches add up to about 214 CPU
       minutes at 1.5 times the ideal-phase probe, against the 150 that the plan gave.
     - A budget counted bench by bench in every CI run (tools/runtimes.py). 150 stays the aim and
       the row ci_cpu stays pending with its figure while it is missed. CI's 120 minutes on two
       cores is the hard line. With every block drawn and the power-down benches in, the CI runs
       of 335bdb3 and d172000 took 143.4 and 144.3 CPU minutes and that of 88ec995 165.6; later
       runs of the same circuits 143.4, 145.8, 158.4, 148.2, 155.9, 147.6 and 143.6, so ci_cpu
       is pending again.
     - The per-bench CPU minutes that CI prints.
   * - P2
     - serious
     - The ibias pin is the gate and drain of the bias's pmos diode, so a clamp of the pin to vss
       in power-down turns the diode and its mirrors fully on, near 2 mA against 1 uA.
     - A transmission gate between the pin and the diode opens in power-down, the pin side is
       clamped to vss and the diode's gate pulled to vdd, and every bias line goes to the rail
       that turns its devices off (cells/bias.sp).
     - Rows pd_current (tt, ss_cold, ss_hot) and pd_current_ff_hot (ff_hot) on the wake bench.
   * - P3
     - moderate
     - res_high_po rises with temperature, so the RC gaps of the clock generator are shortest at
       ff, -40 C and 1.89 V with low resistors and capacitors, a crossing that no CI corner runs.
     - That crossing was added to the clock generator's crossings.
     - The clkgen bench at that crossing, recorded in doc/crossings.rst.
