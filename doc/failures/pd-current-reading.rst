Power-down current read below zero
==================================

Row pd_current holds the supply current with pd high and the clock running at its pin to 1 uA.
The first wake-up bench averaged the supply current over four whole clock periods of the held
state. In the CI run of 88ec995 it read -2.5 nA at ss_cold, and +4.0 nA in a signoff sim of the
same bench with the clock generator as its schematic.

Cause: with pd high the clock still drives the first gate, and each clock edge moves charge through
the supply by the gate's overlap capacitance. Over a whole period that charge comes back, but the
simulator's integration of the edges leaves a few nA of error in the average, against a leakage
under 1 nA at ss_cold.

Fix: the bench averages the supply current over the quiet 35 ns of each half period, clear of the
edges, in four periods. At ss_cold the quiet windows read 0.85 nA where the whole-period average
read -2.5 nA, and at tt 13.7 nA against 16.0 nA (signoff sim of the wake bench at each corner).
signoff then held the 0.85 nA figure as "not printed in uA", so the bench lists pd_current_ua and
pd_current_pct as printed (as_printed).
