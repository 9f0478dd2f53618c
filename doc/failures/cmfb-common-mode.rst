Output common mode in the sampling phase
========================================

With two sense units and one refresh unit a side in the CMFB, the start-up row failed at ff_hot:
13.06 us against 10 us (startup bench at ff_hot, `signoff sim` on 39ff396, the design before the
CMFB was enlarged). The differential output had settled long before, but the output common mode
kept crossing the 25 mV band. Averaged over the last 4 us of that run, integrator 1's output common
mode sat 23.2 mV from vcm while p1 was high (its sampling phase) and 6.3 mV while p1 was low, and
integrator 2's sat 18.5 mV from vcm while p1 was low (its sampling phase) and 3.6 mV while p1 was
high. The refresh gates switch onto cmc, a high-impedance node, and the charge they leave there
sets a common-mode error that scales with 1/C_r.

The CMFB now has four sense and four refresh units a side (d2fd09e). Over the same window at
ff_hot in the CI run of d8a2529, integrator 1's common mode is 9.5 mV in its sampling phase and
0.1 mV while integrating, integrator 2's 7.6 mV and -1.6 mV, and start-up takes 2.56 us. The larger
capacitors also raised the common-mode loop margins.
