rx_sampler: capacitive trim too slow and too short in range
===========================================================

The first cut trimmed with binary-weighted pfet varactors (0.42/0.15
units) on the integration nodes x1 and x2. At ss_125C_1v71 the decision
for a 10 mV input took about 590 ps with a 6 um tail and 525 ps with a
12 um tail, against 370 to 400 ps with the varactors removed. The range
at ss was about -31 mV to +25 mV against the mid code, and larger units
would have slowed the decision further.

The varactors were replaced by a trim pair of binary-weighted legs on the
same nodes. Each leg is a stack of two short nfets gated by vref with a
switch to the tail, so the legs add current rather than load, and the
decision at ss came to about 365 ps with a 20 um tail.
