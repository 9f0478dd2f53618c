Charge lost by the simulator on floating nodes
==============================================

The first full runs used ngspice's default tolerances. They showed a DC gain of 0.9947 at tt
(-0.047 dB), a DC gain of 0.9946 and a THD of -58.5 dBc at ff_hot, and none of these followed from
the charge equations. The OTA inputs and the CDS capacitors float for a whole phase, so any charge
the integration loses on them stays. A scratch DC bench (0.2 V differential in, not kept in the
project) printed the voltage across C_E and showed it moving by 0.74 mV during the integrating
phase at ff_hot while the OTA input returned to its previous value: the gate charge of the input
pair was not conserved through the step at the start of the phase.

On that bench, reltol = 1e-4 alone, chgtol = 1e-17 alone and both tightened further all gave the
same output, within 0.01 %. With the final arrays, reltol = 3e-4 gave the same output as 1e-4 at
ff_hot (0.2000 V) in 104 s against 147 s, where the default gave 0.1992 V in 64 s. The sign-off
configuration sets reltol = 3e-4 for every simulation.

The same runs first led to a wrong diagnosis. The output of integrator 2 moves as p1 falls, and the
summing-node switches were moved to the delayed phases to keep each loop closed until the next
stage had captured its output. With the tighter tolerance that change turned the DC gain error from
-0.06 % into +0.2 % at tt and +0.38 % at ff_hot, so it was taken back.
