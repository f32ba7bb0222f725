rx_sampler: drawn decision over 400 ps at -40 C and 1.71 V
=========================================================

The drawn sampler with the reference-side trim meets its decision rows at
tt, ss and ff at both temperature ends and at sf, but at -40 C and 1.71 V
with the slow nfet it reads 520 ps (ss) and 519 ps (fs) at code 127, and
at ss the code-0 decision 10 mV above its searched threshold does not
resolve (``signoff run signoff/rx_sampler.toml`` on the working tree of
commit bd1cbd8, extracted layout).

Cause
-----

A decision at ss, -40 C on the first drawn layout, timed from clk at 50 %,
took x1 and x2 down to 1.1 V in about 95 ps and o1 down to 0.85 V only
after 440 ps. The latch pfets and the SR latch's pfets turn on only once o
has fallen by about their threshold, 0.8 V there, so the decision is the
time the pair's current needs to pull o1 and o2 down by that much. At code
127 the trim puts both gates about 60 mV below vref, where the
low-threshold pair has least overdrive. o1 and o2 carry about 7 fF of
wiring each.

Attempts
--------

Each attempt below scaled the device widths in a copy of the extraction of
the first drawn layout at ss, -40 C and 1.71 V, keeping its wiring, and ran
the drawn-decision deck at codes 64 and 127 (negative and positive
polarity, ps). The last row is the full extraction of the redrawn layout.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Sizes against the first candidate (pair 8, tail 40, latches 2/2,
       precharge 1, SR latch 2/1, series gates 3/4)
     - Code 64
     - Code 127
   * - first candidate
     - 413, 502
     - 646, 641
   * - latch nfets 4, pfets 3
     - 447, 575
     - 723, 727
   * - pair 16, tail 80
     - failed
     - 412, 437
   * - pair 20, tail 40, SR nfets 0.5
     - not run
     - 384, 407
   * - pair 24, tail 120
     - not run
     - 374, 406
   * - pair 20, SR nfets 0.5, x precharge 2, series gates 9/12, pad switch
       12/24, reference copies of the pad switch and tie
     - 257, 284
     - 327, 344, with code 0 failed
   * - final sizes on the redrawn layout (pair 10, precharge 1.5, series
       gates 3/4, reference copies), ss and fs
     - 378, 395 (ss)
     - 520 (ss), 519 (fs)

A wider pair speeds the decision, but its gate charge kicks gp and gn by
0.2 to 0.3 V in precharge, and at that corner the series gates, which
barely conduct above 0.9 V, do not restore them before the next edge. With
a 20 um pair the code-0 threshold then followed the previous decision and
its decisions failed their checks, unless the series gates and the pad
switch grew three and two times, which raises the sampler's input
capacitance on the pad by about 80 fF. Halving the SR latch's nfets helps
by about 10 ps but slows the fall of q, which the demultiplexer retimes up
to 667 ps after the sampler's clock. The final sizes keep the input
capacitance and the pad's load of the lane as they were. The rows
decision_low and decision_high stand in the pending list with these
figures.

Input tracking
--------------

With the thresholds read after the reference side settles (design
failure note on the servo search), the same extraction failed its code-0
decisions at ss, -40 C once more: the decision 10 mV above the threshold,
taken after one 10 mV below it, went low. A waveform of that run showed
the cause on the input side. The kick of each precharge lifts gp and gp_in
by 50 to 180 mV, and at that corner the pad switch's 6 um low-threshold
nfet, with its gate at vdd and its source near mid-rail, barely conducts,
while its pfet is off. gp_in then followed a 10 mV input step by about
half within the clock period, and the reference side's gt, behind its own
switch copy, rippled by 6 mV a cycle with the last decision. Each attempt
below changed a copy of the extraction of commit bd1cbd8 and ran the
rx_sampler deck's code-0 search and timed decisions at ss, -40 C, 1.71 V.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Change to the extraction (pad switch and tie single)
     - Code-0 decisions
   * - none
     - failed
   * - series-gate pfets 4 to 12 um
     - failed
   * - series-gate pfets 12 um, nfets 3 to 6 um
     - failed
   * - series-gate pfets 12 um, pad pfets 12 to 24 um
     - failed
   * - gt decoupling three and six times
     - search did not settle
   * - pad nfets and their copy 6 to 12 um
     - 359, 308 ps
   * - pad nfets and their copy 18 um
     - 344, 309 ps

On the split layout of the pad switch (two 6/12 um halves in series,
built for the calibration coupling) the same corner failed at codes 0 and
64, and doubling the halves, the series gates or the x precharge did not
restore them. The pad switch and its copy are now single, with 12 um
nfets.

Code 127 at ss, -40 C
---------------------

With the 12 um pad nfets the code-0 and code-64 decisions meet 400 ps at
ss, -40 C, and code 127 is left. Each attempt below ran the code-127
search and timed decisions of the rx_sampler deck at ss, -40 C, 1.71 V
(pos, neg in ps), on a scaled copy of the extraction with the 12 um pad
nfets unless it says drawn.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Change
     - Code 127
   * - none (pair 10 um), drawn
     - 500, 545
   * - pair 20 um
     - 379, 407 (fs: 372, 390)
   * - pair 24 um, drawn
     - 383, 407 (fs: 380, 398)
   * - pair 28 um, on the drawn 24 um layout
     - 382, 402
   * - pair 24 um drawn, SR latch nfets 1 to 0.5 um
     - 376, 401
   * - pair 24 um drawn, latch pfets 2 to 1.5 um
     - 378, 402
   * - pair 24 um drawn, SR latch pfets 2 to 1.5 um
     - 397, 423

The wider pair also kicks its gates harder. With the drawn 24 um pair the
reference node gt settled 33 mV above its operating point at tt, 125 C,
against about 15 mV with the 10 um pair, which takes half the trim range
on one side, and the deck's servo, then 104 ns long, did not settle at
most codes within its run. The pair therefore stays at 10 um, and row
decision_high stands in the pending list with these figures.
