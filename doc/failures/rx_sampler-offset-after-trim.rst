rx_sampler: cal code missed the operating threshold
===================================================

The mismatch bench (bench ``sampler``, 30 seeds) trims each seed with cal
high as the logic does and then bisects the threshold with cal low at the
found code. On the design of commit 8483e6a the offset after trim
reached 26.1 mV at tt_025C_1v80 and 31.3 mV at ff_n40C_1v89, far more than
one trim step, and the untrimmed sigma was 16.4 mV against the 9 mV of the
first estimate.

Cause
-----

A private copy of the sampler with a DC source in series with the tie
gave the cal-high threshold at the found code beside the cal-low one, on
the same seed and code at tt_025C_1v80. Seed 13 (code 31) read 4.9 mV
with cal high and 26.1 mV with cal low, and seed 1 (code 33) read 0.9 mV
and -9.9 mV. The table below lists the gap (cal low less cal high) under
each change to the copy.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Copy of the sampler
     - Seed 13, mV
     - Seed 1, mV
   * - As drawn
     - 21.3
     - -10.8
   * - Mismatch of the six gate devices removed (mult=1e6)
     - 2.2
     - 1.8
   * - Mismatch of the series gate and tie nfets removed
     - 2.5
     -
   * - Mismatch of the series gate and tie pfets removed
     - 21.2
     -
   * - vb held at vref by a source
     -
     - -12.4
   * - Sixth decision read instead of the second
     -
     - -10.5
   * - Six gate devices twice as wide
     - 10.3
     -
   * - Six gate devices four times as wide
     - 4.6
     - -0.2

Each decision kicks gp as the tail falls, and the kick drained through
the series gate in operation but through the tie during cal. At mid-rail
the nfets of both have little overdrive, so their threshold mismatch sets
a different resistance in the two modes and a different kick left on gp
while the latch decides. vb, memory between decisions and the deck's
search had no part in it.

Attempts
--------

Every attempt was run on the bench at the three corners. The table gives
the worst offset after trim, the seeds above 10 mV and the untrimmed
sigma.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Design
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - 1. Tie as strong as the series gate (8483e6a)
     - 26.1 mV, 9, 16.4 mV
     - 12.0 mV, 2 (CI run)
     - 31.3 mV, 12, 17.0 mV
   * - 2. Series gate, tie and copy four times as wide
     - 4.50 mV, 0, 8.85 mV
     - 3.49 mV, 0, 8.12 mV
     - 5.15 mV, 0, 8.88 mV
   * - 3. Pad switch and tie before a shared series gate
     - 4.50 mV, 0, 10.8 mV
     - 3.11 mV, 0, 8.40 mV
     - 2.82 mV, 0, 10.8 mV

Attempt 2 met the row but was dropped. With gp held firmly the kick no
longer lowered the input pair's current during the decision, so the legs
moved the threshold less and the trim range at ss_125C_1v71 fell from
50.6 mV to 30.4 mV. The rx_sampler_hold deck also flipped 3 of 10
decisions at ff_n40C_1v89, and the wide gates on calb let the PRBS7 edges
move vref by 2.96 mV at ss_125C_1v71 in the rx_sampler_cal deck.

Attempt 3 keeps one series gate (2/4 um, about 3.9 kohm at mid-rail) in
both modes and switches in front of it. The pad switch (open while cal is
high) and the tie to vref meet on gp_in, each 6/12 um and about 1.1 kohm,
so the path that differs between the modes is a fifth of the total and
four times the area. The vref side has the same two-stage copy. The total
stays near the old 5.6 kohm, so the kick and the trim range hardly
change. The cal inverter was widened from 0.42/0.84 um to 6/12 um, because
with the minimum inverter the pad edges coupled through xpad_n moved calb
and through it vref by 3.06 mV at ss_125C_1v71 (1.21 mV with 2/4 um,
0.47 mV with 6/12 um).

The cost is input load. The pad now sees the wide pad switch and gp_in
without the series gate in between, so the input capacitance in
evaluation rose from 23.2 fF to 68.4 fF at tt_025C_1v80 in the rx_sampler
deck.
