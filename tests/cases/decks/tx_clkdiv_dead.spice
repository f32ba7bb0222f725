* ---------------------------------------------------------------------------
* tx_clkdiv_dead.spice    stand-in divider with clk250 stuck low
* ---------------------------------------------------------------------------

* Test fixture only. The pins carry plain capacitors near the cell's own
* input load and clk250 never leaves ground.

.subckt tx_clkdiv ck0 ck180 rstb clk250 vdd vss

Cck0   ck0    vss 4f
Cck180 ck180  vss 4f
Crstb  rstb   vss 6f
Rout   clk250 vss 1k

.ends tx_clkdiv
