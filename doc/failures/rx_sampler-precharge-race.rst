Sampler: output flipped during precharge
========================================

The first typical-corner lane run carried the data through the pad without
error (crossing spread 15 ps at the sampler input), yet 15 of 352 received
samples disagreed with their neighbours, all at the sample that the
demultiplexer retimes 1.5 ns after its sampler's clock edge. Probing sampler
0 showed q flipping from 0 to 1 about 1.4 ns after the clock edge, in the
precharge phase, whenever the input had moved to the other level by then.

The x nodes precharged through 1 um devices while the input pair, turned on
by the new input level, tied x1 to the floating tail. The low output o2
recovered first and turned on the latch nfet on the other side, which pulled
the high output o1 down to 0.6 V through the still-low x1, and the NAND
latch took that as a new decision.

The x precharge devices were widened from 1 um to 2 um, so the x nodes lead
the o nodes in precharge. The deck ``rx_sampler_hold`` moves the input at
five points of the precharge over ten decisions and counts flipped outputs.
It counted 3, 3 and 4 flips at the typical, slow and fast corners before the
change and none after it. Widths of 2 um and 3 um both held every decision,
and 2 um was kept because 3 um slowed the decision at the slow corner to
403 ps, past its 400 ps limit (396 ps with 2 um).
