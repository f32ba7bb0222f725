rx_sampler: vref ripple deck above 3 mV after the tail was widened
==================================================================

After the sampler's tail was widened to 38 um, the rx_sampler_ripple deck
gave vref_ripple_mv = 3.23 at tt_025C_1v80, 3.12 at ss_125C_1v71 and 3.45
at ff_n40C_1v89, against 3 mV. The deck then ran 24 ns and read the largest
deviation of vref from vdd/2 after 6 ns. A vref capacitor of fourteen
plates had moved the typical figure only from 3.23 to 3.22 mV.

The figure was the samplers' start-up, not their ripple. At the operating
point every tail sits near the higher gate less a threshold (about 1.4 V
with the pad high) and the input pair is nearly off. Once clocked, each tail spends
every evaluation near 0 V, and the input devices hold more channel charge
on average. In the first 2 ns, one clock edge for each sampler, about
54 fC was drawn from vref at the typical corner through the always-on copy
gates on gn, which pulled vref 6.5 mV low at 1 to 2 ns. That dip settles
with 500 ohm and the vref capacitor, about 3 ns, and was still 3.2 mV at
6 ns, where the deck's maximum fell on the first point of its window. The trim legs' bias vb
starts the same way, and its recovery through 220 kohm and 3 pF (about
0.7 us) draws a steady 1.5 uA from vref, which lowers it by a further
0.75 mV over the whole run.

The rise did not come from the tail. The figure grew when rx_vrefcap went
from four to ten plates in the commit after the widening, because the
larger capacitor makes the start-up dip settle more slowly. With four plates the dip was
deeper (12.3 mV) but had decayed to 2.1 mV by 6 ns, and the maximum lay in
the pattern (2.62 mV at 18.4 ns). With ten plates the pre-widening sizes
gave 3.27 mV at the typical corner, slightly more than the widened ones.

Zero-volt sources on the three paths from vref into each sampler (the tie,
the copy gate on gn, and the bias resistor of vb) showed where the pad
reaches vref. Fitted over the bits after 8 ns at the typical corner and
summed over the twelve samplers, the copy gate carried 7.2 fC into vref at
each rising pad edge and 5.1 fC out of it at each falling edge, and 1.2 fC
more into vref in every bit while the pad was high. The tie carried under
0.1 fC and the vb resistor a constant charge that did not follow the pad.
The pad reaches vref because the tail floats in precharge and the data
input charges it, through the input device as a follower, to 0.25 V with
the pad low and to about 0.9 V with the pad high. The vref input device's
channel charge follows the tail and is drawn through the copy gate. With
the tail held at 0.3 V in precharge by an ideal switch in a private copy,
the copy gate's charge per edge fell below 0.2 fC, and the deviation after
8 ns shrank from 2.32 to 0.64 mV peak to peak.

The deck was changed so that it reads the ripple and not the start-up. The
stream is PRBS7 from its bit 90, which opens in a run of zeros, so the
operating point is taken with the pad low and the start-up charge falls
from 54 to 39 fC at the typical corner. The deck runs 36 ns and reads from
12 ns, four time constants after the start, over 24 ns that hold the
seven-ones and six-zeros runs. The start-up dip is printed on its own as
vref_startup_mv (5.26, 4.30 and 6.45 mV at tt, ss and ff). The vb recovery
is left in the window, and at the typical corner the window's largest
deviation lies at 12.1 ns, after a falling edge, where roughly 0.1 mV of
the dip remains. Both keep the figure on the safe side. The sampler and
rx_vrefcap are unchanged.

The attempts are listed below. Runs marked private used a copy of the deck
or of the cells in the run folder, and all are schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 44 34 22

   * - Change
     - Reason
     - vref_ripple_mv
   * - rx_vrefcap at fourteen plates, 24 ns deck
     - filter a kick at each pad edge
     - 3.22 (tt)
   * - Tail 34 um and x precharge 2 um again, 24 ns deck, private
     - test whether the widening raised the figure
     - 3.27 (tt)
   * - rx_vrefcap at four plates, 24 ns deck, private
     - test the start-up against the capacitor
     - 2.62 (tt)
   * - Tail held at 0.3 V in precharge by an ideal switch, 24 ns deck, private
     - test the tail as the path from the pad
     - 1.37 (tt)
   * - Deck of one whole PRBS7 period from 16 ns, 79.5 ns
     - exclude the start-up, hold every run of the pattern
     - 1.72 (tt), 1.53 (ss), 2.09 (ff)
   * - Deck opened with the pad low, window 12 to 36 ns
     - the same at less than half the run time
     - 1.76 (tt), 1.64 (ss), 2.09 (ff)

The whole-period deck took 771 s of wall time at ss_125C_1v71 on a loaded
machine and was cut to the committed 36 ns deck for CI time. That deck took
299, about 300 and 308 CPU seconds of ngspice at tt, ss and ff, against
225 s for the 24 ns deck at tt_025C_1v80.
