Clock generator bench reading its skew from merged values
=========================================================

The clock generator bench printed skew_ns, the largest crossing difference between a phase and its
complement, as 0.0753 ns at tt and 0.163 ns at ss_cold on the schematic (signoff sim of
signoff/gleam_biquad.toml, bench clkgen). The measured crossings of the same runs give 0.210 ns
at tt and 0.279 ns at ss_cold, p2 rising after p2b falls.

Cause: the bench gathered the ten signed skews with ngspice's compose command from their printed
values. A negative value follows the one before it as "a -b", which compose reads as a subtraction,
so each negative skew was taken off its neighbour and the vector held four values in place of ten.
The four gaps had been gathered the same way for the new gap_min figure, and a gap that turns
negative under a fault would have been lost too.

Fix: the bench fills the skews and the gaps into vectors by index (let skews[0] = ...), which
keeps each value whole. The schematic now reads 0.210, 0.279, 0.265 and 0.232 ns at tt, ss_cold,
ss_hot and ff_hot (signoff sim of signoff/clkgen.toml, bench clkgen, --schematic), under the
0.3 ns of row clk_skew. No other figure of the bench moved. The edges, all positive, are still
composed.
