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

Reading after both plates float
-------------------------------

The review of the second landing (F9) found the sample still moved by the top-plate gate. The
benches read it midway between the fall of pa and the rise of p2, and by then p1 has fallen as
well. With both plates floating, the top gate's channel charge and the junctions of the gates on
the top node move both plates, and the correction above counts only the 50 fF bottom-plate
estimate. Read again from the same waveforms, THD at tt went from -71.17 to -74.65 dBc and
gain_50k from +0.0003 to -0.016 dB (figures from the review).

Fix: every sampled figure is read midway between the fall of pa and the fall of p1. There the
bottom plate already floats and holds the sample, and the top plate still follows the output
through its gate. The midpoint leaves equal room to the end of the pa edge and the start of the p1
edge, and p1 falls 1.40 to 2.34 ns after pa over the corners (row clk_adc_lead).

A known-answer test drives the benches' ADC network from an ideal 1 Vpp differential output, with
the transistor clock generator loaded by the integrators' gates and the filter's clock wiring, and
reads 85 samples of a 117.647 kHz tone at tt with the measurement's own functions. It must read 0 dB
within 0.002 dB and THD below -85 dBc. On the clock generator of 0156aad it gave:

=====================================  ======  =========  =========
reading instant                        reltol  gain (dB)  THD (dBc)
=====================================  ======  =========  =========
midway from pa falling to p1 falling   3e-4    +0.00094   -89.78
midway from pa falling to p2 rising    3e-4    +0.01682   -77.36
midway from pa falling to p1 falling   1e-4    +0.00165   -88.56
midway from pa falling to p2 rising    1e-4    +0.01754   -77.07
=====================================  ======  =========  =========

These figures were taken at the benches' reltol of 3e-4 at the time. The reading is flat within
0.0003 dB from 0.3 ns after the fall of pa to 0.3 ns before the fall of p1, so the instant within
the window does not matter. The two tolerances differ by 0.0007 dB, a third of the bar. The test
now runs at 1e-4, as the benches do since the RC clock generator.

The RC clock generator of commit 67131b9 was run through the same test as a scratch check. It read
-0.00211 dB and -88.21 dBc at 3e-4, and -0.00185 dB and -88.90 dBc at 1e-4, with the reading again
flat across the window. At 3e-4 that misses the 0.002 dB bar. The error is set when pa falls, not
by the instant of the reading. In these two runs pab rose 13 ps before pa fell with the old clock
generator (+0.0009 dB) and 40 ps after it with the RC one (-0.0021 dB). A scratch copy of the test
with ideal 50 ps phases in place of the clock generator read +0.00001 dB and -91.40 dBc with pab
crossing exactly as pa falls, +0.00057 dB with pab 13 ps early and -0.00115 dB with it 40 ps late.
The skew between pa and pab, which decides which of the bottom-plate gate's two devices turns
off last, therefore sets more than half of the reading's gain error, about -0.03 mdB for each
picosecond that pab lags.

Fix in the clock generator: pa is driven in two stages from its NOR gate and pab in one, through a
weak driver (1 um and 2.2 um), so that the pmos of the bottom-plate gate turns off last. Scratch
runs of the test on that clock generator read +0.00152 dB and -89.05 dBc at 3e-4, and +0.00149 dB
and -89.02 dBc at 1e-4, and the test on the final clock generator, with its phase drivers
resized, reads +0.00149 dB and -89.08 dBc at 1e-4. A pab driver as fast as pa's read +0.0022 to +0.011 dB and down to
-75.8 dBc, and a pab driven from pa read -0.0018 to -0.0021 dB whatever its size. The gain error
still sits at three quarters of the bar, so any change to these drivers must pass this test.

With the new reading, and with the input sources referenced to the vcm source in place of the
filter's vcm pin (F14), signoff sim at tt gave f3db 498.722 kHz, gain_50k -0.0158 dB, THD
-74.54 dBc with 0.9987 Vpp, atten_2m5 34.085 dB and power 2.8597 mW, against 498.73 kHz,
+0.0003 dB, -71.17 dBc, 34.075 dB and 2.8598 mW in the CI run of 805626e. A scratch copy of
that thd run with the sources on the vcm pin read -74.69 dBc with h2 at -122.0 dBc, against h2 at
-110.7 dBc with the sources on the vcm source, so the second harmonic rises by 11 dB once the
input common mode no longer follows the pin.
