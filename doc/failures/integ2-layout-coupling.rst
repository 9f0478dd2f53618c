Integrator 2's drawn gain moved by couplings into its summing node
=================================================================

Row integ2_dc_gain closes the drawn integrator 2 on itself through k6 and reads its DC gain k5/k6,
which its schematic gives as 1.0005 at tt and 0.9995 to 1.0000 at ss_hot and ff_hot. The first
drawn integrator 2, with integrator 1's switch block and array scripts as they stood, read 1.0217
at tt from its merged extraction (signoff sim of signoff/integ2.toml, bench integ2), against a
limit of 0.995 to 1.005.

Cause, found by removing groups of the extraction's coupling capacitors from the run's netlist and
running the deck again (ngspice on copies of the run folder):

- With no coupling capacitors at all the extraction read 1.0005, with only those to the rails
  1.0005: the devices were right, the couplings were not.
- The summing node takes charge each period from any node that steps between the phases. Besides
  k5's and k6's own bottom plates, the CMFB's refresh plate rbp does: it holds vcm in phi1 and v2p
  in phi2, so a coupling from it into the summing node acts as k6 with the opposite sign. Packed
  in column order, rbp's track in the switch block ran between those of e2p and g2p, and the
  CMFB's gate from rbp to v2p stood beside the summing node's gate to s2p (2.2 fF from rbp to s2p
  in the switch block alone).
- A second part grew with temperature and supply: 1.0037 at tt but 1.0105 at ff_hot and 1.0072 at
  ss_hot, from the couplings between the two sides' summing nodes, which were not symmetric (g2n to
  s2p 8.4 fF against g2p to s2n 0.3 fF, b6n to g2p 5.9 fF against b6p to g2n 0.5 fF, in the array
  alone). The array holds four capacitors with an odd count (C_B, k5, k6, k3), whose single unit
  pairs share two quads at the centre. A quad stacked two different capacitors in its two rows,
  so the row mirrored about the array's middle was not the same row with p and n swapped, and a
  top-plate track of one side ran over units of the other with no twin to balance it.

Attempts, each drawn, clean in both DRC decks and LVS, extracted and simulated:

1. The switch block's tracks in a fixed order that keeps the stepping bottom plates (a5p, a6p,
   rbp) together, behind v2p and the common-mode nets, away from the summing-node tracks: 1.0057
   at tt.
2. The CMFB's gate from rbp to v2p moved beside k6's gates on v2p: 1.0050 at tt.
3. The array's capacitor order changed (k5, k6, C_B, C_E, k3), so that in each row the bottom-plate
   tracks of C_E lie beside those of C_B and k3, which do not step: 1.0037 at tt, but 1.0050 at
   ss_cold, 1.0072 at ss_hot and 1.0105 at ff_hot.
4. The single pairs of a centre quad placed in its two columns rather than its two rows, so each
   row's mirror is its twin again (layout/capacitors.py, column_singles, for integrator 2 only;
   integrator 1's array has one single pair and is unchanged): 1.0024 (ss_cold), 1.0028 (ss_hot),
   1.0037 (tt) and 1.0042 (ff_hot).

The remaining 0.3 to 0.4 % is the net of k5's and k6's couplings into the summing nodes (about 4.0
and 3.0 fF beyond their own units, less 1.1 fF from rbp), the same at every corner. In the CI run
of 25b35eb, whose merged extraction moves the couplings under 0.1 fF to vss, the row read 1.0025
(ss_cold), 1.0030 (ss_hot), 1.0039 (tt) and 1.0045 (ff_hot): it holds, with 0.05 % to spare at
ff_hot. Balancing k5's and k6's couplings in the array, so that the gain sits nearer 1, is left
open.
