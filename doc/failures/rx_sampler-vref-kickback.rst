rx_sampler: trim legs kick vref far beyond its budget (open)
============================================================

With the trim legs gated by vref, twelve samplers on twelve phases with
cal low and PRBS7 at inp gave vref_ripple_mv = 20.7 at tt_025C_1v80,
against 3 mV. In the rx_sampler block deck at ff_n40C_1v89 a single
sampler on 500 ohm and rx_vrefcap moved vref from 0.945 V to about
0.921 V during evaluation and to about 0.956 V at the end of precharge.
Its threshold in steady toggling then sat more than 10 mV away from the
threshold found from the operating point, so the +10 mV decision after a
low decision was missed and the decision-time measures failed.

The legs carry about 150 fF of gate on vref per sampler. Their sources
follow the tail, which falls by 0.3 V to 0.6 V on every rising clock edge
and recovers during precharge, so roughly 50 fC per sampler and edge is
coupled into vref, ten times the charge of the vref input device alone.

This is not fixed yet. The legs must be moved off vref (for example onto
a node filtered from vref by a large resistor, or onto gates driven from
the supply) without losing the speed and corner tracking they gave.
