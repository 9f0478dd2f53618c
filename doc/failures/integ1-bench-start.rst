Integrator 1's gain bench read before the CDS stores had settled
================================================================

The first form of benches/integ1.sp stepped the input 3 periods after the operating point and
took the output just before the step as the zero. In signoff run of signoff/integ1.toml that read
-2.2 mV at tt, still falling from the operating point as the CDS capacitors took their charge,
and the DC gain came out 1.0111 against the row's 1.005 (0.9997 to 1.0009 at the other corners).
An earlier form had also left the OTA's outputs o1p and o1n open, where the filter joins them to
v1p and v1n, and read a gain of -0.126.

Fix: the OTA outputs join v1 as in the filter, and the input steps only after 14 periods at zero,
when (1 - 20/89)^14 = 3 % of the start-up error is left; the gain is read 30 periods after the
step. The row then read 0.9964 to 1.0028 over the four corners (the CI run of ac942d9).

With the power-down clamps drawn into integrator 1, the row moved from 1.0031 to 0.9977 at tt with
the reading after the step unchanged (signoff sim of signoff/integ1.toml, bench integ1, with the
clamps drawn and with the cmc clamp taken out of the extraction, which read 1.0028). The off clamp's
leakage puts cmc at vss in the operating point, so the outputs started near 1.73 V instead of
0.08 V, and after the 14 periods about +0.64 mV was left in the reading before the step, where
-0.43 mV had been left before. Either start carried 0.2 to 0.3 % into the gain.

Fix: the bench starts cmc at 0.8 V and the outputs and summing nodes at vdd/2 by .ic, near their
working point. The reading before the step then fell to 0.10 mV at tt and 0.02 mV at ff_hot, and
the row read 1.0004 and 1.0007 there (signoff sim of the same bench).
