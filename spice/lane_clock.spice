* ---------------------------------------------------------------------------
* lane_clock.spice    forwarded-clock lane, TX and RX
* ---------------------------------------------------------------------------

.subckt lane_clock clk250 ck0 ck90 ck180 ck270 txpad rxpad rxclk
+ vss vckser vckdrv vckclk vclkrx

* ---------------------------------------------------------------------------
* TX
* ---------------------------------------------------------------------------

* phase buffers
Xtcb_ck0   ck0   bck0   vckclk vss tx_clkbuf
Xtcb_ck90  ck90  bck90  vckclk vss tx_clkbuf
Xtcb_ck180 ck180 bck180 vckclk vss tx_clkbuf
Xtcb_ck270 ck270 bck270 vckclk vss tx_clkbuf

* Word inputs are tied to 0011 0011 (d0 first), so the lane sends a
* 500 MHz clock through the same serialiser, mux and driver as the data.
Xser vss vss vckser vckser vss vss vckser vckser clk250 bck0 bck90 bck180 bck270
+ q0 q1 q2 q3 vckser vss tx_ser2
Xmux q0 q1 q2 q3 bck0 bck90 bck180 bck270 ser vckser vss tx_mux4
Xdrv ser txpad vckdrv vss tx_driver

* estimated wire loads
Cwbck0    bck0    vss 8f
Cwbck90   bck90   vss 8f
Cwbck180  bck180  vss 8f
Cwbck270  bck270  vss 8f
Cwq0      q0      vss 3f
Cwq1      q1      vss 3f
Cwq2      q2      vss 3f
Cwq3      q3      vss 3f
Cwser     ser     vss 5f
Cwclk250  clk250  vss 10f

* ---------------------------------------------------------------------------
* RX
* ---------------------------------------------------------------------------

Xclkrx rxpad rxclk vclkrx vss rx_clkrx

* estimated wire loads
Cwrxpad   rxpad   vss 10f

.ends lane_clock
