rx_sampler: decision depended on the stored latch state
=======================================================

A threshold scan of the schematic at ff_n40C_1v89 (input stepped in 1 mV
steps about the code 7 and code 8 thresholds, one decision per run from
the operating point) gave decisions that flipped back and forth over
several mV, so the trim codes looked non-monotonic.

The NAND SR latch had the o1 and o2 gates at the top of the series nfet
stacks. The channel under those gates then connected to a node that sat
at vss or floated high according to the stored q, so o1 and o2 saw a load
that changed with the previous decision. The comparator took that
imbalance as an offset of a few mV.

The o1 and o2 devices were moved to the bottom of each stack, where their
sources sit at vss whatever the stored state. The same scan then gave a
single clean transition, and the 32-code thresholds became monotonic.
