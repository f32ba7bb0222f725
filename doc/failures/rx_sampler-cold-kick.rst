rx_sampler: uneven precharge kick on gp and gn at ss, -40 C
=========================================================

The first voltage-domain candidate fed gn_in straight from the trim
divider and its 300 fF decoupling capacitor. At ss, -40 C and 1.71 V its
code-0 side of the trim range read 29.8 to 38.1 mV against the 45 mV row,
and decisions at code 0 failed their checks on the drawn sampler.

Cause
-----

When the clock falls, the tail floats up to about 0.58 V through the pair
and the pair's gate charge kicks gp and gn up by 0.2 to 0.3 V. At that
corner the series gates barely conduct above about 0.9 V, and gp reaches
its source through the series gate and the pad switch while gn had the
series gate alone before a stiff node. 30 ps before the next edge gp still
held 48 to 62 mV of the kick and gn 33 to 35 mV at code 0, under 0.5 mV at
code 127, so the threshold bent against the code and followed the previous
decision. A 10 um pair raised the kick, and wider series gates or a wider
pad switch moved it only a little on the drawn sampler (scaled
extractions at ss, -40 C, code 0: thresholds 24 to 52 mV where the trim
voltage is +58 mV).

Fix
---

A copy of the pad switch (on) and of the tie (off) now stands between the
divider node gt and gn_in, so both gates settle through the same path. On
the schematic at the typical corner the mid-code offset went from about
+14 mV to -3.9 mV, and the range is 63 mV on each side. The remaining
history effect is held by the settled-decision row of the sampler's own
configuration.
