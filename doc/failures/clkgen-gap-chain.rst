Clock generator gap chain
=========================

Three attempts were needed before the non-overlap chain met its rows at every corner.

- A chain of five gap stages inverted the NAND output, so the latch stopped switching and every
  measure of the clkgen bench failed. The gap chain must have an even number of inversions; it now
  has three long-channel stages and one restoring stage.
- With short-channel stages only, the gap was 0.88 ns at tt, below the 1 ns row.
- Five stages of L = 1 um gave 2.9 ns at tt, but then the planted early-feedback fault still left
  1.73 ns at ff_hot and could not fail the gap row. Three long stages give 1.63 ns at ff_hot, and the
  fault brings that to 0.69 ns.

The long-channel chain has since been replaced by RC delays, because it took about two thirds of
every filter record (failure note "Clock generator cost in the filter records"). The figures above
are those of the chain.
