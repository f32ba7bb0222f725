rx_sampler deck: settled decisions read as failed
=================================================

The first run of the settled-decision check in the rx_sampler deck at the
typical corner printed "settled decision not read" for every decision
above the threshold. Each read sets its value to -1 before the measure and
took any value below 0 as a failed measure, but a low q sits a few mV
below ground (-2.0 mV in that run), so good reads were counted as failed
and as wrong decisions.

A failed read is now a value below -0.5 V. The rerun printed 11 wrong
decisions of 22 at the typical corner on the schematic, all with the input
held 10 mV above the threshold, which is the sampler's own history effect
and not the measure.
