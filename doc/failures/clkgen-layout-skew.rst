Clock generator skew on the extraction
======================================

Row clk_skew holds the largest crossing difference between a phase and its complement to 0.3 ns.
The schematic reads 0.279 ns at ss_cold, p2 rising after p2b falls (failure note "Clock generator
bench reading its skew from merged values"). The first drawn clock generator read 0.379 ns at
ss_cold and 0.345 ns at ss_hot from its merged extraction (signoff sim of signoff/clkgen.toml,
bench clkgen, at each corner).

Cause, found by removing groups of the extraction's capacitors from the run's netlist and running
the deck again (ngspice on copies of the ss_cold run folder):

- A phase rises two stages after its complement falls one stage after the same node, and the
  middle stage is a predriver whose nmos is weak on purpose (1.2 um for phi2, 1.8 um for phi1).
  Each femtofarad on phi2's predriver output moved the skew by about 7 ps at ss_cold, and on
  phi1's by about 4 ps.
- The first drawing split that nmos into fingers of 0.45 um. Narrow fingers drive less current per
  micron: four of 0.45 um in place of one of 1.8 um added 0.068 ns on the schematic at ss_cold.
- The predrivers' outputs ran 23 to 36 um to the lag resistors and the ADC gate, and the gap
  stages sat in another row from the predrivers they feed, which slowed the predrivers' input.

Fix: the predrivers' nmos stay single fingers, each predriver and gap stage stands beside the
driver it feeds, the resistors' lower ends sit at the drivers' bar next to phi2's predriver, and
these nets are routed first with a free track beside them. Each step was drawn, clean in both DRC
decks and LVS, extracted and simulated:

.. list-table::
   :header-rows: 1

   * - drawing
     - skew at ss_cold (ns)
     - skew at ss_hot (ns)
   * - first, predrivers in a row of their own, nmos in fingers of 0.45 um
     - 0.379
     - 0.345
   * - predrivers beside their drivers
     - 0.373
     - 0.338
   * - predrivers' nmos in one finger
     - 0.332
     - 0.308
   * - resistors' lower ends at the drivers' bar, phi2's drivers first
     - 0.318
     - 0.296
   * - gap stages beside their predrivers, two rows (as committed)
     - 0.314
     - 0.291

The drawing alone could not fix it. With every wiring capacitance removed from the last
extraction the skew at ss_cold reads 0.267 ns, and with only the couplings inside the cells
between each gate and its own output 0.286 ns, so any routing leaves less than 0.014 ns to the
limit. With phi2's predriver nmos at 1.4 um in place of 1.2 um, in the schematic and the drawing
alike (a scratch copy of the tree), the drawing above read 0.285, 0.221, 0.269 and 0.240 ns at
ss_cold, tt, ss_hot and ff_hot on its extraction, and with phi1's at 2.1 um in place of 1.8 um as
well, 0.275 ns at ss_cold (ngspice on the extracted netlist).

Fix: both predriver nmos were widened in the schematic and the drawing, phi2's to 1.4 um and
phi1's to 2.1 um. Only the rising phase moves, so every phase still falls before its complement
rises. The extraction then read 0.207, 0.275, 0.255 and 0.238 ns at tt, ss_cold, ss_hot and
ff_hot, with clkgen_gap at least 1.50 ns and every clk_ row met (signoff sim of
signoff/clkgen.toml, bench clkgen, at each corner).
