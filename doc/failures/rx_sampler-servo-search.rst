rx_sampler deck: thresholds read before the reference side settles
=================================================================

The rx_sampler deck searched each threshold by bisection, one short run per
step, and read the second decision after the operating point. Its settled
check then held the input 10 mV above the mid-code threshold for 30
decisions, and on the extraction of commit bd1cbd8 all eleven decisions
read went the wrong way at every corner. At ss, -40 C and 1.71 V the code-0
decision 10 mV above its searched threshold did not resolve at all.

Cause
-----

Each decision kicks the pair's gates, and the switches between gn and the
trim node gt pass the kick back unevenly, so a small DC current flows into
gt while the sampler is clocked. gt is fed through about 30 kohm and
decoupled by 300 fF, so it settles some mV away from its operating point
with a time constant of about 9 ns. In a plain ngspice run of the
extraction at tt (code 64, input 10 mV above the searched threshold) gt rose
from 890.4 to 905.6 mV over 70 ns of clocking. The gp side rises the same
way, but inp holds it. The threshold of a clocked sampler therefore lies
about 15 mV above the one the short runs found, which the calibration
absorbs in the lane, but which moved every decision row of the deck.

A first servo, which stepped the input against every decision, did not
settle either: at tt and code 0 on the extraction the threshold after a
decision of one lay more than 2 mV below the threshold after a zero, so
the servo ran in long excursions instead of a dither.

Fix
---

Each searched code is now one transient of 104 ns in which a servo steps
the input against the decision on every other clock edge, the edges
between deciding 30 mV up, so every read decision follows a decision of
one, as the bisection's did. Its step falls from 4 mV to 0.05 mV, and the
threshold is its mean input over the last 16 ns, where its decisions must
alternate. The timed decisions of codes 0, 64 and 127 and the settled check
follow in the same runs once the servo is frozen. On the extraction at tt
the deck then read a mid-code threshold of +14.5 mV against -0.8 mV before,
and no settled decision went the wrong way. The deck costs about 540 s of
CPU per corner, against about 140 s before.
