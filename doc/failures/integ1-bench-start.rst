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
