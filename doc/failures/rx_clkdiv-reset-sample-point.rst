rx_clkdiv reset sampled 64 ps after the ph9 edge
================================================

The first cut of the divider took rstb straight to the reset gates of the
two synchroniser flops, while ph9 reached their clock gates through two
inverters. In the rx_clkdiv block bench at tt_025C_1v80 the release placed
50 ps after a ph9 pin edge was still taken by that edge, so clk250 came
two ph9 edges after the release instead of three, and the deck counted one
phase slip out of twenty. Bisection put the first flop's sampling point
64 ps after the ph9 pin edge.

The cause was the local clock delay, which moved the effective sampling
instant later than the pin edge by more than the 50 ps left around each
edge. A two-inverter reset buffer (n1/p2.25 then n1.5/p3.5, widths in um)
was added so that rstb is delayed about as much as the clock. The bench
now puts the sampling point 6 to 9 ps before the ph9 pin edge at the three
corners and counts no slips.
