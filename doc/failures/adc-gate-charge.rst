ADC sample moved by its own gate
================================

The review (Review of the first landing, F1) found the ADC capacitor holding 0.5 to 1.5 % more
than the output read 1 ns before p1 fell, because the ADC's gate and integrator 2's summing-node
gates opened on the same edge. The clock generator now brings out pa, which falls 1.2 to 1.6 ns
before p1 (clkgen bench), and the first fix opened the ADC's top-plate gate on pa. That still
failed: gain_50k read +0.102 dB at ff_hot and the thd record at tt held 1.0097 Vpp for 1.0000, the
channel charge of the ADC's own top-plate gate landing on the 1 pF sample.

Fix: the ADC samples on its bottom plate. The bottom-plate gate to vcm opens on pa, while the top
plate still follows the output through its gate on p1; once the bottom plate floats, the top gate
cannot change the charge across the capacitor, only the common-mode voltage of both plates. The
first reading of that sample, V(top) - V(bottom), still gave -63.2 dBc and +0.9 % at tt, because
the bottom plate's parasitic capacitance to the substrate (50 fF, an estimate for a 22 um MIM
plate) moves with the plates and takes a share of the charge. The benches now read the charge held
between the plates, referred to the capacitor: V(top) - V(bottom) - (C_par / C) (V(bottom) - vcm).
With integrator 1 extracted this gave f3db 498.04 kHz and gain_50k +0.023 dB at ff_hot, and THD
-70.5 dBc with 1.0018 Vpp at tt (signoff sim of the f3db and thd benches, this issue's work).
