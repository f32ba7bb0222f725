rx_sampler: trim legs kicked vref far beyond its budget
=======================================================

With the trim legs gated by vref, twelve samplers on twelve phases with
cal low and PRBS7 at inp gave vref_ripple_mv = 20.3 to 21.7 over the
three corners in the rx_sampler_ripple deck, against 3 mV. In the
rx_sampler block deck at ff_n40C_1v89 a single sampler on 500 ohm and
rx_vrefcap moved vref from 0.945 V to about 0.921 V during evaluation, so
the +10 mV decision after a low decision was missed and the decision-time
measures failed.

The legs carried about 150 fF of gate on vref per sampler. Their sources
follow the tail, which falls by 0.3 V to 0.6 V on every rising clock edge
and recovers during precharge, so roughly 50 fC per sampler and edge went
into vref, ten times the charge of the vref input device alone.

The leg gates were moved to a local node vb, fed from vref through a
220 kohm xhigh_po resistor and held by a 3 pF nfet gate capacitor. The
kick now dips vb by 16 to 21 mV and returns within the cycle, and vref
sees only the input device. Legs on vdd were rejected, because a DC
comparison put their current against the input pair at ss_125C_1v71 at
0.62 of its typical value, against 0.96 for legs at mid-rail. The leg
unit was widened from 0.64/1.28 to 0.70/1.40 to make up for the vb dip.
The ripple deck then gave vref_ripple_mv = 1.9 to 2.8 and the decision
measures passed at all three corners.
