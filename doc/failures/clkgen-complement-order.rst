Complements rising before their phases fall
============================================

The first RC clock generator drove each phase in two stages and its complement in one, sized so
that the two crossed mid-rail within 0.13 ns. With it the thd record at ff_hot read -62.10 dBc,
almost all third harmonic, against -74.11 dBc with the old clock generator on the same benches,
and f3db at tt moved from 498.72 to 495.92 kHz. At reltol 1e-4 the same record read -62.30 dBc, so
the simulator was not the cause.

Cause: at the end of each phase the complement rose 0.02 to 0.12 ns before the phase fell, so the
pmos of every transmission gate turned off before its nmos. The old generator had the opposite
order by 0.01 to 0.05 ns. The thd deck at ff_hot with the ten phases from ideal 0.2 ns pulses
isolated it. With the old generator's crossings it read -86.21 dBc, and with only the complements'
rising edges moved to the new generator's crossings it read -67.70 dBc. Moving the lags, the
complements' falling edges or pa and pab alone left it at -86.1 to -86.5 dBc. With the complements
rising 0.03 and 0.10 ns after their phases fell it read -88.17 and -88.39 dBc.

Fix: the phase's pull-down path is strengthened (predriver pmos 3.5 times and final nmos 3 times
wider) and the complement's pull-up halved, so that each complement rises 0.11 to 0.23 ns after its
phase falls over the four corners. In the transistor generator a slower complement rise helped as
much as the delay itself. The thd record at ff_hot, signoff sim of each sizing (this issue's work):

.. list-table::
   :header-rows: 1

   * - complement pull-up
     - phase pull-down (predriver pmos, final nmos)
     - complement rise after phase fall at ff_hot (ns)
     - THD at ff_hot (dBc)
   * - as first drawn
     - as first drawn
     - -0.02 to -0.04
     - -62.10
   * - 1
     - 2.5 and 2.5 times
     - +0.06 to +0.09
     - -69.18
   * - 0.6 times
     - 1.5 and 1.5 times
     - +0.08 to +0.11
     - -69.36
   * - 0.5 times
     - 2 and 2 times
     - +0.14 to +0.18
     - -71.59
   * - 0.4 times
     - 2.5 and 2.5 times
     - +0.20 to +0.25
     - -73.64
   * - 0.5 times (taken)
     - 3.5 and 3 times
     - +0.17 to +0.23
     - -73.77
   * - 0.33 times
     - 3.5 and 3 times
     - +0.26 to +0.34
     - -75.02

The last sizing was not taken because its complement edges reached 0.504 ns at ss_cold, over the
0.5 ns of row clk_edge. The one taken keeps every edge within 0.37 ns.
