Clock generator cost in the filter records
==========================================

The clock generator sets every gap and lag with an inverter driving a res_high_po into a MIM
capacitor, read by one restoring inverter. Its first RC cut still cost far more than the ideal
phases in the filter records, and two more cuts were needed.

- The first cut kept the old latch: each request was a NOR of the clock and the opposite delayed
  phase, followed by an inverter into the gap resistor, and the lag had its own inverter (62
  MOSFETs). On the 1.5 us probe of the f3db deck at tt (failure note "CI over its CPU budget") it
  took 12.6 s against 7.5 s for the ideal phases, 1.7 times.
- Driving each lag resistor from the phase's predriver, and pa from a NOR of ckb and the p1
  predriver with pab taken from pa, left 54 MOSFETs and 1.6 to 1.8 times. The iterations were
  only 16 % above the ideal probe's, but each iteration cost 36 % more: every MOSFET adds about
  five circuit equations, three of them body nodes of the kit's model, and the time spent
  factoring the matrix per iteration grew 1.8 times.

Fix: the clock inverters drive the gap resistors themselves (ckb for phi1, ck for phi2), and the
latch is one pmos on each gap capacitor that holds it high while the opposite delayed phase is up
(gated by p2db for phi1 and by p1db for phi2). That removes both NOR gates and their inverters, 44
MOSFETs in all, and the probe came to 1.38 to 1.53 times the ideal phases. The known-answer test
of the ADC reading then failed by 0.0001 dB, because pab, taken from pa, turned off the ADC's
bottom-plate gate in the wrong order (failure note "ADC sample moved by its own gate"). pa is now
driven in two stages and pab in one from the NOR gate, 48 MOSFETs. The phase and complement
drivers were then resized so that each complement rises after its phase falls (failure note
"Complements rising before their phases fall"), and the final probe came to 1.54 times the ideal
phases over ten rounds (failure note "CI over its CPU budget").

Smaller capacitors cut the generator's own iterations further (11 % for half the capacitance, in a
deck of the generator alone on lumped loads), but the gaps set the floor. With the sizes of that cut
the shortest gap is 1.30 ns at ff_hot and 1.3 ns or more at every crossing (signoff sim of the
clkgen bench at the four corners, and doc/crossings.rst). With the planted early-feedback fault,
which holds the gap capacitors on p1b and p2b, clk_gap12b reads 0.66 ns at ff_hot (clk_gap12 1.02
ns).

The power-down gate (a nand of clk and pd's complement as the first gate, four MOSFETs more) and
the drawing came later. On the extraction the shortest gap is clk_gap12b's 1.50 ns at ff_hot (CI
run of eff7a19), and the probe built again from that commit's f3db deck, with every block drawn,
came to 1.47 to 1.49 times the ideal phases over ten rounds (failure note "CI over its CPU
budget", "The probe with every block drawn"). The generator costs no less than before; the rest of
the deck grew.
