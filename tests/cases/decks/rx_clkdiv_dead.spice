* ---------------------------------------------------------------------------
* rx_clkdiv_dead.spice    stand-in divider with clk250 stuck low
* ---------------------------------------------------------------------------

* Test fixture only. The pins carry plain capacitors near the cell's own
* input load and clk250 never leaves ground.

.subckt rx_clkdiv ph9 rstb clk250 vdd vss

Cph9   ph9    vss 7f
Crstb  rstb   vss 6f
Rout   clk250 vss 1k

.ends rx_clkdiv
