* ---------------------------------------------------------------------------
* slice.spice    per-slice dividers and their clock buffers
* ---------------------------------------------------------------------------

.subckt slice ck0 ck180 trstb tclk250 ph9 rrstb rclk250 vss vtxdiv vrxdiv

* ---------------------------------------------------------------------------
* TX /2
* ---------------------------------------------------------------------------

Xtcb_ck0   ck0   dck0   vtxdiv vss tx_clkbuf
Xtcb_ck180 ck180 dck180 vtxdiv vss tx_clkbuf
Xtdiv dck0 dck180 trstb tclk250 vtxdiv vss tx_clkdiv

* ---------------------------------------------------------------------------
* RX /2
* ---------------------------------------------------------------------------

* own ph9 buffer, so the samplers' ph9 carries no divider load
Xrcb9 ph9 dph9 vrxdiv vss rx_clkbuf
Xrdiv dph9 rrstb rclk250 vrxdiv vss rx_clkdiv

* estimated wire loads, clk250 trunks to the lanes and the logic
Cwdck0    dck0    vss 8f
Cwdck180  dck180  vss 8f
Cwdph9    dph9    vss 5f
Cwtclk250 tclk250 vss 40f
Cwrclk250 rclk250 vss 40f

.ends slice
