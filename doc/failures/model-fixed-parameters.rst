Model parameters fixed across the corners
=========================================

The model bench takes its parameters from the block benches at the corner it runs. The review of
the second landing found two of them fixed. Each phase settled for 46 ns at every corner (F11),
and the transmission-gate bench read the on-resistance at 0.9 V at every corner, not at vdd/2
(F12), and that reading sets the switches' share of the model's settling time constants.

The model bench now runs benches/clkgen.sp at the corner and settles phi1 and phi2 for its
high1_ns and high2_ns, the high times of p1 and p2 between their mid-rail crossings. The
transmission-gate bench reads ron_vcm_ohm at half the corner's supply. The rows from signoff sim
of the model and tg benches at each corner (this issue's work), with the on-resistance at 0.9 V
from the same tg deck with one more measure, run in ngspice:

.. list-table::
   :header-rows: 1

   * - corner
     - phi1 (ns)
     - phi2 (ns)
     - Ron at vdd/2 (ohm)
     - Ron at 0.9 V (ohm)
     - model_fc (kHz)
     - model_f3db (%)
   * - tt
     - 47.06
     - 46.98
     - 563.4
     - 563.4
     - 499.27
     - -0.0154
   * - ss_cold
     - 46.41
     - 46.29
     - 1496.3
     - 2005.5
     - 499.27
     - 0.1337
   * - ss_hot
     - 46.16
     - 46.07
     - 993.9
     - 1163.8
     - 499.27
     - 0.0974
   * - ff_hot
     - 47.47
     - 47.41
     - 395.0
     - 367.0
     - 499.27
     - 0.1770

The model's fc reads 499.27 kHz at every corner, as it did with the fixed values, and model_f3db
moves by less than 0.0001 % at tt and ff_hot. Every settling time constant of the model is below
3.4 ns, so each phase settles over more than 13 time constants and neither change reaches the fit.
Row tg_ron holds the highest on-resistance of the sweep, which is unchanged (962.47 ohm at tt,
2143.3 ohm at ss_cold).
