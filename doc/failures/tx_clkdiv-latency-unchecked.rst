tx_clkdiv bench missed a divider without its synchroniser
=========================================================

A known-answer test ran the tx_clkdiv block bench on a copy of the divider
in which two inverters take rstb straight to the toggle flop in place of
the two flops on ck180. The bench still reported 0 slips and a phase spread
of 2 ps at the typical corner.

The bench judged each release only by the clk250 lag behind ck0 modulo one
period, the spread of that lag and the first period. Without the
synchroniser the lag is unchanged, and only the first clk250 edge moves,
one or two ck0 periods earlier after the release.

The bench now counts the ck180 edges between each release and its first
clk250 edge. The design takes two, and any other count is a slip. A release
within 50 ps of a ck180 edge passes when two edges are counted from some
point up to 50 ps either side of it, because either edge may take it. A
failed measure now also counts as a slip, and a figure whose measures
failed is not printed. The bypassed copy now gives 20 slips, and the real
cell still gives none at the three corners.
