rx_sampler layout: data coupled onto vref through the tie switch
================================================================

A lane at ff_n40C_1v89 with an early drawn sampler in all twelve places
(a private copy of the configuration with the layout key, built from the
layout script of about 18:04, between commits 648b3bc and 36d387f) read
27.9 mV of vref ripple against 3 mV, steady over the whole run. Its
extraction coupled vref 3.83 fF to gp_in, 0.38 fF to gp and 0.25 fF to
inp, and gp_in follows the receive pad. Twelve samplers put about 54 fF of
data coupling on vref, which is held only by 500 ohm and rx_vrefcap, so
each fF per sampler costs about 3.7 mV of ripple in the lane. Almost all
of it was the tie switch itself, whose vref and gp_in strips face each
other over every finger.

The vref strips were led out of each calibration row on the side away
from gp_in (3.0 fF), and the tie switches were drawn with contacts over
30 % of each finger and strips that meet at the middle (1.1 fF, commit
6ffb61a). The rx_sampler_ripple deck at ff_n40C_1v89 went from 11.5 mV
(commit c6deca2) to 7.25 mV (commit 665dbfc), against 1.99 mV on the
schematic. The rest is the remaining coupling and the kick through the
slower comparator, so the row is not met on the drawn sampler, which is
not placed back in the lane.
