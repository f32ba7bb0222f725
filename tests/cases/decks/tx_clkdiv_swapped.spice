* ---------------------------------------------------------------------------
* tx_clkdiv_swapped.spice    tx_clkdiv with ck0 and ck180 exchanged
* ---------------------------------------------------------------------------

* Test fixture only. A copy of tx_clkdiv in which the local clock inverters
* take ck0 and ck180 the wrong way round, so the toggle flop runs on ck180.

.subckt tx_clkdiv ck0 ck180 rstb clk250 vdd vss

* The flops are static, so the divider holds its state while the phases are
* stopped at bring-up or in reset.

* ---------------------------------------------------------------------------
* Local clocks
* ---------------------------------------------------------------------------
Xh1n hb ck0   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; same pin load as ck0
Xh1p hb ck0   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; same pin load as ck0
Xh2n h  hb    vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; two flops
Xh2p h  hb    vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; two flops

Xc1n cb ck180 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; about 4 fF on the phase
Xc1p cb ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; about 4 fF on the phase
Xc2n c  cb    vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; one flop
Xc2p c  cb    vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; one flop

* ---------------------------------------------------------------------------
* Reset synchroniser, first flop on ck180
* ---------------------------------------------------------------------------

* input gate, open while ck180 low
Xa1n am  hb   vdd vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; minimum logic
Xa1p am  h    vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic

* master nand with reset
Xa2p an  am   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic
Xa3p an  rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic
Xa2n an  am   ax  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; stack of two
Xa3n ax  rstb vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; stack of two

* master keeper, on while ck180 high
Xa4p ay  an   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xa5p am  hb   ay  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xa5n am  h    az  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xa4n az  an   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper

* slave gate, open while ck180 high
Xa6n as  h    an  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; minimum logic
Xa6p as  hb   an  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic

* slave keeper nand with reset, on while ck180 low
Xa7p au  h    vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; sets the slave in reset
Xa8p as  aq   au  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; sets the slave in reset
Xa9p as  rstb au  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; sets the slave in reset
Xa8n as  aq   av  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xa9n av  rstb aw  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xa7n aw  hb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper

* output
Xa10n aq as   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; minimum logic
Xa10p aq as   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic

* ---------------------------------------------------------------------------
* Reset synchroniser, second flop on ck180
* ---------------------------------------------------------------------------

* input gate
Xb1n bm  hb   aq  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; minimum logic
Xb1p bm  h    aq  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic

* master nand with reset
Xb2p bn  bm   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic
Xb3p bn  rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic
Xb2n bn  bm   bx  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; stack of two
Xb3n bx  rstb vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; stack of two

* master keeper
Xb4p by  bn   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xb5p bm  hb   by  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xb5n bm  h    bz  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xb4n bz  bn   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper

* slave gate
Xb6n bs  h    bn  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; minimum logic
Xb6p bs  hb   bn  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic

* slave keeper nand with reset
Xb7p bu  h    vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; sets the slave in reset
Xb8p bs  bq   bu  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; sets the slave in reset
Xb9p bs  rstb bu  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; sets the slave in reset
Xb8n bs  bq   bv  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xb9n bv  rstb bw  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper
Xb7n bw  hb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; weak keeper

* output
Xb10n bq bs   vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; minimum logic
Xb10p bq bs   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; minimum logic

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
