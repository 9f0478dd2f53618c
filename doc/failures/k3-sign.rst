k3 wired to its own side
========================

The charge equations of the first netlist plan gave a numerator of K (-1 + 6 z^-1 - z^-2) instead
of K (1 + 2 z^-1 + z^-2). With every branch sampling on its source side and dumping into the
summing node, an unswitched branch that faces its own side takes the opposite sign to k1 k5.

The fix crosses k3 over: the side-p summing node of integrator 2 faces vinn. design/synth.py now
checks the H(z) of the phasing against the target on every run and stops on a difference above
1e-9. The planted fault k3_same_side puts the old wiring back; it keeps the DC gain at one and
takes the attenuation at 2.5 MHz from 32.4 dB to 22.5 dB (atten bench at tt).
