Integrator 1's gain read away from integrator 2's sample
========================================================

Row integ1_dc_gain is read from benches/integ1.sp, which closes integrator 1 on itself through k4
and steps its input. Integrator 2's k5 branch samples integrator 1's output when p2 falls and opens
the gate from the branch's top plate to vcm. The review of the second landing (F10) found that the
bench read the output 1 ns before that edge, and that it loaded the output with the k5 arrays held
on v1 in both phases, with no gates. The row never saw the edge where integrator 2 takes its
sample, and it passed by 0.14 % at ff_hot (0.99638 to 1.00277 over the corners).

The bench now carries integrator 2's k5 branch as cells/integ2.sp draws it: the 15-unit array of
each side on its seven gates and their own phases (p2d and p1d on the bottom plate, p2 and p1 on
the top plate), with the branch's estimated wiring and the 20 fF run of v1 from biquad.sp. The
summing-node side of the gates on p1 is held at vcm, in place of integrator 2's virtual ground.
The output is read at the fall of p2 through half its level, as design/fft.py finds the edges.

The row, from signoff sim of signoff/integ1.toml, bench integ1, on the merged extraction of
integrator 1 (this issue's work):

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain
   * - tt
     - 1.00287
   * - ss_cold
     - 0.99887
   * - ss_hot
     - 0.99691
   * - ff_hot
     - 0.99611

The row is met at every corner within 0.995 to 1.005, but at ff_hot it passes by 0.11 % only,
against 0.14 % before.

The same deck at ff_hot with reltol=1e-4 in place of the configuration's 3e-4 (the run folder's
deck, run in ngspice) read 0.99606, 0.005 % from the configuration's tolerance. At ff_hot and
3e-4, the deck with more measures read 0.99626 at 0.5 ns before the edge and 0.99610 at 0.5 ns
after it, and 0.99631 from the voltage held across the k5 arrays midway between the falls of p2
and p2d (0.94 ns apart), so the row does not hang on the exact instant.
