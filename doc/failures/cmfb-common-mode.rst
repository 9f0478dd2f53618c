Output common mode in the sampling phase
========================================

With two sense units and one refresh unit a side in the CMFB, the start-up row failed at ff_hot:
13.1 us against 10 us (startup bench). The differential output had settled by 2.6 us, but the
output common mode of each integrator sat 24 mV from vcm during its sampling phase, against 5.6 mV
while integrating, so it crossed the 25 mV band now and then for the whole run. The refresh gates
switch onto cmc, a high-impedance node, and the charge they leave there sets a common-mode error
that scales with 1/C_r. At ss_cold the same effect went the other way (-8.8 mV).

The CMFB now has four sense and four refresh units a side. At ff_hot the sampling-phase common mode
is 10 mV and the integrating one -0.5 mV, and start-up takes 2.56 us (startup bench). The larger
capacitors also raised the common-mode loop margins.
