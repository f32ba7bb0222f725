* ---------------------------------------------------------------------------
* lane_data.spice    one data lane, TX and RX, above the blocks
* ---------------------------------------------------------------------------

.subckt lane_data d0 d1 d2 d3 d4 d5 d6 d7 clk250 ck0 ck90 ck180 ck270 txpad
+ rxpad vref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 cal
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6
+ trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim4_6
+ trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim5_6
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim6_6
+ trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 trim7_6
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim8_6
+ trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 trim9_6
+ trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim10_6
+ trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 trim11_6
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 rclk250
+ vss vtxser vtxdrv vtxclk vrxclk vsamp vdemux

* ---------------------------------------------------------------------------
* TX
* ---------------------------------------------------------------------------

* phase buffers
Xtcb_ck0   ck0   bck0   vtxclk vss tx_clkbuf
Xtcb_ck90  ck90  bck90  vtxclk vss tx_clkbuf
Xtcb_ck180 ck180 bck180 vtxclk vss tx_clkbuf
Xtcb_ck270 ck270 bck270 vtxclk vss tx_clkbuf

* serialiser, mux and driver
Xser d0 d1 d2 d3 d4 d5 d6 d7 clk250 bck0 bck90 bck180 bck270 q0 q1 q2 q3 vtxser vss tx_ser2
Xmux q0 q1 q2 q3 bck0 bck90 bck180 bck270 ser vtxser vss tx_mux4
Xdrv ser txpad vtxdrv vss tx_driver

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

* sampling phase buffers
Xrcb0  ph0  pck0  vrxclk vss rx_clkbuf
Xrcb1  ph1  pck1  vrxclk vss rx_clkbuf
Xrcb2  ph2  pck2  vrxclk vss rx_clkbuf
Xrcb3  ph3  pck3  vrxclk vss rx_clkbuf
Xrcb4  ph4  pck4  vrxclk vss rx_clkbuf
Xrcb5  ph5  pck5  vrxclk vss rx_clkbuf
Xrcb6  ph6  pck6  vrxclk vss rx_clkbuf
Xrcb7  ph7  pck7  vrxclk vss rx_clkbuf
Xrcb8  ph8  pck8  vrxclk vss rx_clkbuf
Xrcb9  ph9  pck9  vrxclk vss rx_clkbuf
Xrcb10 ph10 pck10 vrxclk vss rx_clkbuf
Xrcb11 ph11 pck11 vrxclk vss rx_clkbuf

* samplers on the pad, unterminated
Xsmp0  rxpad vref pck0  cal trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 s0  sb0  vsamp vss rx_sampler
Xsmp1  rxpad vref pck1  cal trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 s1  sb1  vsamp vss rx_sampler
Xsmp2  rxpad vref pck2  cal trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 s2  sb2  vsamp vss rx_sampler
Xsmp3  rxpad vref pck3  cal trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 s3  sb3  vsamp vss rx_sampler
Xsmp4  rxpad vref pck4  cal trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim4_6 s4  sb4  vsamp vss rx_sampler
Xsmp5  rxpad vref pck5  cal trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim5_6 s5  sb5  vsamp vss rx_sampler
Xsmp6  rxpad vref pck6  cal trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim6_6 s6  sb6  vsamp vss rx_sampler
Xsmp7  rxpad vref pck7  cal trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 trim7_6 s7  sb7  vsamp vss rx_sampler
Xsmp8  rxpad vref pck8  cal trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim8_6 s8  sb8  vsamp vss rx_sampler
Xsmp9  rxpad vref pck9  cal trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 trim9_6 s9  sb9  vsamp vss rx_sampler
Xsmp10 rxpad vref pck10 cal trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim10_6 s10 sb10 vsamp vss rx_sampler
Xsmp11 rxpad vref pck11 cal trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 trim11_6 s11 sb11 vsamp vss rx_sampler

* qb outputs carry a copy of a demux input
Cqb0  sb0  vss 2f
Cqb1  sb1  vss 2f
Cqb2  sb2  vss 2f
Cqb3  sb3  vss 2f
Cqb4  sb4  vss 2f
Cqb5  sb5  vss 2f
Cqb6  sb6  vss 2f
Cqb7  sb7  vss 2f
Cqb8  sb8  vss 2f
Cqb9  sb9  vss 2f
Cqb10 sb10 vss 2f
Cqb11 sb11 vss 2f

* vref decoupling
Xvref vref vss rx_vrefcap

* retimer and 1:2 demultiplexer
Xdmx s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 pck3 pck9 rclk250
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 vdemux vss rx_demux

* estimated wire loads
Cwrxpad   rxpad   vss 30f
Cwvref    vref    vss 20f
Cwrclk250 rclk250 vss 10f
Cws0      s0      vss 3f
Cws1      s1      vss 3f
Cws2      s2      vss 3f
Cws3      s3      vss 3f
Cws4      s4      vss 3f
Cws5      s5      vss 3f
Cws6      s6      vss 3f
Cws7      s7      vss 3f
Cws8      s8      vss 3f
Cws9      s9      vss 3f
Cws10     s10     vss 3f
Cws11     s11     vss 3f

.ends lane_data
