rx_sampler: drawn decision over 400 ps, sizings tried on the extracted loads
===========================================================================

The drawn sampler's own row, drawn_decision, holds the decision for 10 mV
about the code-32 threshold to at most 400 ps. On the extraction of the
final layout (commit 665dbfc, run of ``signoff/rx_sampler.toml`` on commit
5c5e15b) it read 497.1, 696.2 and 322.0 ps at tt_025C_1v80, ss_125C_1v71
and ff_n40C_1v89, against 276.2, 380.2 and 169.2 ps on the schematic.

Cause
-----

One decision at ss_125C_1v71 on the extraction, timed from clk at 50 %,
reached 0.1 V on tail after 30 ps, 1.0 V on x1 after 228 ps, 1.2 V on o1
after 475 ps and 50 % on q after 747 ps. The pair's current at that corner
pulls x1 and x2 down at about 3.3 V/ns into roughly 70 fF each, of which
24 to 27 fF is wiring. On an earlier extraction at tt, deleting every
capacitor gave 293 ps, and deleting only those on x1, x2, o1 and o2 gave
319 ps, against 523 ps with all of them. The schematic had been sized with
0.5 to 1 fF on those nodes and 8 ps of margin at ss.

Attempts
--------

The sizings below were tried on private copies of the schematic with each
net's extracted total (layout of commit 6ffb61a) added as a grounded
capacitor. This model reads about 16 % fast: the present schematic gives
626 ps at ss_125C_1v71 with it, where the extraction gives 747 ps. The
decision comes from the rx_sampler_drawn deck, and the trim figures from
the rx_sampler deck. Widths are in um.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Candidate
     - Decision at ss, ps
     - Trim
   * - present sizes
     - 626
     - range 54.5 mV at tt
   * - pair 16, tail 60
     - 539
     -
   * - latch nfets 4
     - 617
     -
   * - low-threshold candidate of the cold work (pair, calibration gates
       and legs low-threshold, legs' top devices on a diode-biased node)
     - 464
     -
   * - the same, pair 16, tail 60, latch nfets low-threshold 4, x
       precharge 2
     - 357
     - range 11 mV at tt, searches clipped at ss
   * - the same with the pair at 8 (best)
     - 361
     - range 38.0, 42.2 and 35.3 mV at tt, ss and ff, step 2.24 to
       2.68 mV
   * - the best with every leg device 1.3 times wider
     - 337
     - searches clipped and steps reversed at tt and ss
   * - pair 24 and tail 80, or stronger latch pfets or SR latch
     - no decision
     - +10 mV after -10 mV never flipped at ss

No sizing met the decision, the 45 mV range and the 3 mV step together,
and the best would read about 420 ps on the extraction if the 16 % holds.
Every candidate also carries about 100 fF of sampler input capacitance
with the drawn wiring (about 27 fF more clock load for the best one), and
none was checked with rx_sampler_hold, whose race the 2 um x precharge
reopens, at the cold crossings or for mismatch. The sampler stays the
schematic of commit 648b3bc and is not placed back in the lane. The next
step is a comparator resized for its drawn loads together with a redraw,
with the legs' range kept against the stronger pair.
