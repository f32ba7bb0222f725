* ---------------------------------------------------------------------------
* tx_clkdiv_nosync.spice    tx_clkdiv with its synchroniser bypassed
* ---------------------------------------------------------------------------

* Test fixture only. A copy of tx_clkdiv in which two inverters take rstb
* straight to the toggle flop in place of the two flops on ck180.

.subckt tx_clkdiv ck0 ck180 rstb clk250 vdd vss

* The flops are static, so the divider holds its state while the phases are
* stopped at bring-up or in reset.

* ---------------------------------------------------------------------------
* Local clocks
* ---------------------------------------------------------------------------
Xh1n hb ck180 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; same pin load as ck0
Xh1p hb ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; same pin load as ck0
Xh2n h  hb    vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; two flops
Xh2p h  hb    vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; two flops

Xc1n cb ck0   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; about 4 fF on the phase
Xc1p cb ck0   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; about 4 fF on the phase
Xc2n c  cb    vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; one flop
Xc2p c  cb    vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; one flop

* ---------------------------------------------------------------------------
* Synchroniser bypassed
* ---------------------------------------------------------------------------
Xb10n bqb rstb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; minimum logic
Xb10p bqb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic
Xb11n bq  bqb  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; minimum logic
Xb11p bq  bqb  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic

* ---------------------------------------------------------------------------
* Toggle flop on ck0, held at zero until the synchroniser releases
* ---------------------------------------------------------------------------

* next state, release and not t
Xe1n eb  bq   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; minimum logic
Xe1p eb  bq   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic
Xe2n td  eb   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; minimum logic
Xe3n td  tq   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; minimum logic
Xe2p ex  eb   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stack of two
Xe3p td  tq   ex  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stack of two

* input gate, open while ck0 low
Xt1n tm  cb   td  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; minimum logic
Xt1p tm  c    td  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic

* master nand with reset
Xt2p tn  tm   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic
Xt3p tn  rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic
Xt2n tn  tm   tx  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; stack of two
Xt3n tx  rstb vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; stack of two

* master keeper, on while ck0 high
Xt4p ty  tn   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xt5p tm  cb   ty  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xt5n tm  c    tz  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xt4n tz  tn   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper

* slave gate, open while ck0 high
Xt6n ts  c    tn  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; minimum logic
Xt6p ts  cb   tn  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic

* slave keeper nand with reset, on while ck0 low
Xt7p tu  c    vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; sets the slave in reset
Xt8p ts  tq   tu  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; sets the slave in reset
Xt9p ts  rstb tu  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; sets the slave in reset
Xt8n ts  tq   tv  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xt9n tv  rstb tw  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xt7n tw  cb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper

* output
Xt10n tq ts   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; drives the output buffer
Xt10p tq ts   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; drives the output buffer

* ---------------------------------------------------------------------------
* clk250 driver
* ---------------------------------------------------------------------------
Xo1n ob     tq vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  ; fanout of about four
Xo1p ob     tq vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  ; fanout of about four
Xo2n clk250 ob vss vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 ; 100 fF of lanes and logic
Xo2p clk250 ob vdd vdd sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 ; 100 fF of lanes and logic

* wiring estimate
Cwh   h      vss 2f
Cwhb  hb     vss 2f
Cwc   c      vss 2f
Cwcb  cb     vss 2f
Cwout clk250 vss 5f

.ends tx_clkdiv
