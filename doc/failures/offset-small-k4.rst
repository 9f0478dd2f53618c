Offset from gate charge
=======================

With k1 = k4 = 7 units and C_E = 8 units, the offset bench gave a sigma of 1.49 mV over its 30
samples at tt, and mean plus or minus three sigma reached -5.0 and 3.9 mV against the 3 mV limit
(run at ngspice's default tolerances). The plan blamed the gate charge left on S1, which the
output offset divides by C_k4.

Doubling k1 and k4 to 14 units, and then raising them to 20, left the sigma near 1.0 mV (1.03 and
1.02 mV at reltol = 1e-4). So the charge on S1 was not the main source. When the S1-G1 gate opens
at the end of phi1, part of its channel charge stays on G1 and changes the voltage stored across
C_E. In phi2 that voltage error sits on S1, where k1 and k4 together turn it into an output offset
of twice the error, whatever their size. Its mismatch divides by C_E plus the OTA input
capacitance, about 240 fF.

C_E of integrator 1 is now 24 units. The 30 samples then gave a sigma of 0.33 mV and a band of
-0.86 to 1.13 mV (offset bench at tt, reltol = 1e-4). The larger C_E also lowers the feedback
factor of the sampling phase and raised that phase's margin from 53 to 62 deg at ss_cold. k1 and
k4 stay at 20 units, which also lowers their kT/C. design/budget.py predicts both terms.
