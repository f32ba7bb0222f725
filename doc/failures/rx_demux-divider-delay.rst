.. ---------------------------------------------------------------------------
.. rx_demux-divider-delay.rst    clk250 delay beyond the first sweep
.. ---------------------------------------------------------------------------

rx_demux: clk250 delay beyond the first sweep
=============================================

The first rx_demux deck swept the clk250 delay after ph9 from 50 to 400 ps,
the range expected of rx_clkdiv. The rx_clkdiv instance in the same deck
measured 254 ps at ff_n40C_1v89, 325 ps at tt_025C_1v80 and 425 ps at
ss_125C_1v71, so the slow corner lay outside the swept range although its own
run passed. The sweep now steps from 0 to 800 ps in 100 ps steps and the deck
prints the divider delay beside the passing range.
