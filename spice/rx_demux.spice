* ---------------------------------------------------------------------------
* rx_demux.spice    sample retimer and 1:2 demultiplexer
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* flop
* ---------------------------------------------------------------------------
* Positive-edge master-slave flop on a shared clock pair (c, cb). The master
* has no keeper and holds its node on the gate charge while c is high, which
* is never more than 1 ns here. The slave keeps a clocked keeper because the
* output registers hold for 3 ns. The output inverter width is set per
* instance for its load.
.subckt rx_demux_flop d c cb q vdd vss params: wn=0.42 wp=0.84

* master, open while c is low, dynamic while c is high
Xmtn  d   cb  m   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, small load on the sampler q
Xmtp  d   c   m   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, small load on the sampler q
Xmin  mb  m   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xmip  mb  m   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet

* slave, open while c is high
Xstn  mb  c   s   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xstp  mb  cb  s   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xsin  q   s   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; set by the instance load
Xsip  q   s   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; set by the instance load
Xskp1 sx  q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked keeper, off while the slave gate writes
Xskp2 s   c   sx  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked keeper, off while the slave gate writes
Xskn2 s   cb  sy  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked keeper, off while the slave gate writes
Xskn1 sy  q   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked keeper, off while the slave gate writes

.ends rx_demux_flop

.subckt rx_demux s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 ph3 ph9 clk250
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 vdd vss

* ---------------------------------------------------------------------------
* ph9 input
* ---------------------------------------------------------------------------
X9an  ph9b  ph9   vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  ; keeps the ph9 load near 2 fF
X9ap  ph9b  ph9   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; twice the nfet
X9bn  ph9t  ph9b  vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  ; two load gates and the delay pair, about 30 fF
X9bp  ph9t  ph9b  vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  ; twice the nfet

* ---------------------------------------------------------------------------
* ph9 clock for s0..s5, two stages behind the load clocks
* ---------------------------------------------------------------------------
* The first retime runs two inverters later than the load clocks it feeds
* on the same edge, so its q moves only after those masters have shut.
X9cn  dl9b  ph9t  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; delay stage, one small gate
X9cp  dl9b  ph9t  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; twice the nfet
X9dn  dl9   dl9b  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  ; delay stage, drives the c9b driver
X9dp  dl9   dl9b  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; twice the nfet
X9en  c9b   dl9   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; six flops and the c9 driver, about 20 fF
X9ep  c9b   dl9   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; twice the nfet
X9fn  c9    c9b   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; six flops, about 15 fF
X9fp  c9    c9b   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; twice the nfet

* ---------------------------------------------------------------------------
* ph3 clock for s6..s11 and the select
* ---------------------------------------------------------------------------
X3an  ph3b  ph3   vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  ; keeps the ph3 load near 2 fF
X3ap  ph3b  ph3   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; twice the nfet
X3bn  c3    ph3b  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; seven flops and the c3b driver, about 15 fF
X3bp  c3    ph3b  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; twice the nfet
X3cn  c3b   c3    vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  ; seven flops, about 12 fF
X3cp  c3b   c3    vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; twice the nfet

* ---------------------------------------------------------------------------
* load select
* ---------------------------------------------------------------------------
* clk250 is sampled on ph3, 1 ns clear of the ph9 edge that moves it, and
* held in a latch that is open only while ph9 is low. The gated clocks
* below then see the select change only while their ph9 input is low.
Xsel  clk250 c3 c3b sel vdd vss rx_demux_flop

Xltn  sel    dl9b  selh  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; latch gate, minimum
Xltp  sel    dl9   selh  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; latch gate, minimum
Xlin  selhb  selh  vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; one load gate, keeper and inverter, about 18 fF
Xlip  selhb  selh  vdd   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  ; twice the nfet
Xlkp1 selhx  selhb vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; clocked keeper, on while ph9 is high
Xlkp2 selh   dl9b  selhx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; clocked keeper, on while ph9 is high
Xlkn2 selh   dl9   selhy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; clocked keeper, on while ph9 is high
Xlkn1 selhy  selhb vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; clocked keeper, on while ph9 is high
Xlon  selhd  selhb vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; output load gate, about 16 fF
Xlop  selhd  selhb vdd   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  ; twice the nfet

* ---------------------------------------------------------------------------
* gated load clocks
* ---------------------------------------------------------------------------
* cr loads the second retime on the ph9 edge after clk250 falls, cl loads
* the outputs on the edge after it rises.
Xrn1  crb   ph9t  rx    vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  ; stacked pair, twelve flops and the cr driver, about 35 fF
Xrn2  rx    selhb vss   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  ; stacked pair, twelve flops and the cr driver, about 35 fF
Xrp1  crb   ph9t  vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; single pull-up, as strong as the stack
Xrp2  crb   selhb vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  ; single pull-up, as strong as the stack
Xcrn  cr    crb   vss   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  ; twelve flops, about 25 fF
Xcrp  cr    crb   vdd   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  ; twice the nfet

Xln1  clb   ph9t  lx    vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 ; stacked pair, 24 flops and the cl driver, about 65 fF
Xln2  lx    selhd vss   vss sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 ; stacked pair, 24 flops and the cl driver, about 65 fF
Xlp1  clb   ph9t  vdd   vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; single pull-up, as strong as the stack
Xlp2  clb   selhd vdd   vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  ; single pull-up, as strong as the stack
Xcln  cl    clb   vss   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  ; 24 flops, about 50 fF
Xclp  cl    clb   vdd   vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 ; twice the nfet

* ---------------------------------------------------------------------------
* first retime, s0..s5 on ph9 and s6..s11 on ph3
* ---------------------------------------------------------------------------
Xa0   s0   c9  c9b  a0   vdd vss rx_demux_flop
Xa1   s1   c9  c9b  a1   vdd vss rx_demux_flop
Xa2   s2   c9  c9b  a2   vdd vss rx_demux_flop
Xa3   s3   c9  c9b  a3   vdd vss rx_demux_flop
Xa4   s4   c9  c9b  a4   vdd vss rx_demux_flop
Xa5   s5   c9  c9b  a5   vdd vss rx_demux_flop
Xa6   s6   c3  c3b  a6   vdd vss rx_demux_flop
Xa7   s7   c3  c3b  a7   vdd vss rx_demux_flop
Xa8   s8   c3  c3b  a8   vdd vss rx_demux_flop
Xa9   s9   c3  c3b  a9   vdd vss rx_demux_flop
Xa10  s10  c3  c3b  a10  vdd vss rx_demux_flop
Xa11  s11  c3  c3b  a11  vdd vss rx_demux_flop

* ---------------------------------------------------------------------------
* second retime on cr, earlier cycle
* ---------------------------------------------------------------------------
Xb0   a0   cr  crb  b0   vdd vss rx_demux_flop
Xb1   a1   cr  crb  b1   vdd vss rx_demux_flop
Xb2   a2   cr  crb  b2   vdd vss rx_demux_flop
Xb3   a3   cr  crb  b3   vdd vss rx_demux_flop
Xb4   a4   cr  crb  b4   vdd vss rx_demux_flop
Xb5   a5   cr  crb  b5   vdd vss rx_demux_flop
Xb6   a6   cr  crb  b6   vdd vss rx_demux_flop
Xb7   a7   cr  crb  b7   vdd vss rx_demux_flop
Xb8   a8   cr  crb  b8   vdd vss rx_demux_flop
Xb9   a9   cr  crb  b9   vdd vss rx_demux_flop
Xb10  a10  cr  crb  b10  vdd vss rx_demux_flop
Xb11  a11  cr  crb  b11  vdd vss rx_demux_flop

* ---------------------------------------------------------------------------
* output registers on cl
* ---------------------------------------------------------------------------
* d0..d11 take the earlier cycle from the second retime and d12..d23 the
* later cycle straight from the first, on the same edge. Each drives 15 fF
* of logic input and wire.
Xo0   b0   cl  clb  d0   vdd vss rx_demux_flop wn=1 wp=2
Xo1   b1   cl  clb  d1   vdd vss rx_demux_flop wn=1 wp=2
Xo2   b2   cl  clb  d2   vdd vss rx_demux_flop wn=1 wp=2
Xo3   b3   cl  clb  d3   vdd vss rx_demux_flop wn=1 wp=2
Xo4   b4   cl  clb  d4   vdd vss rx_demux_flop wn=1 wp=2
Xo5   b5   cl  clb  d5   vdd vss rx_demux_flop wn=1 wp=2
Xo6   b6   cl  clb  d6   vdd vss rx_demux_flop wn=1 wp=2
Xo7   b7   cl  clb  d7   vdd vss rx_demux_flop wn=1 wp=2
Xo8   b8   cl  clb  d8   vdd vss rx_demux_flop wn=1 wp=2
Xo9   b9   cl  clb  d9   vdd vss rx_demux_flop wn=1 wp=2
Xo10  b10  cl  clb  d10  vdd vss rx_demux_flop wn=1 wp=2
Xo11  b11  cl  clb  d11  vdd vss rx_demux_flop wn=1 wp=2
Xo12  a0   cl  clb  d12  vdd vss rx_demux_flop wn=1 wp=2
Xo13  a1   cl  clb  d13  vdd vss rx_demux_flop wn=1 wp=2
Xo14  a2   cl  clb  d14  vdd vss rx_demux_flop wn=1 wp=2
Xo15  a3   cl  clb  d15  vdd vss rx_demux_flop wn=1 wp=2
Xo16  a4   cl  clb  d16  vdd vss rx_demux_flop wn=1 wp=2
Xo17  a5   cl  clb  d17  vdd vss rx_demux_flop wn=1 wp=2
Xo18  a6   cl  clb  d18  vdd vss rx_demux_flop wn=1 wp=2
Xo19  a7   cl  clb  d19  vdd vss rx_demux_flop wn=1 wp=2
Xo20  a8   cl  clb  d20  vdd vss rx_demux_flop wn=1 wp=2
Xo21  a9   cl  clb  d21  vdd vss rx_demux_flop wn=1 wp=2
Xo22  a10  cl  clb  d22  vdd vss rx_demux_flop wn=1 wp=2
Xo23  a11  cl  clb  d23  vdd vss rx_demux_flop wn=1 wp=2

* ---------------------------------------------------------------------------
* wiring estimate
* ---------------------------------------------------------------------------
Cwc9   c9   vss 8f
Cwc9b  c9b  vss 8f
Cwc3   c3   vss 6f
Cwc3b  c3b  vss 6f
Cwcr   cr   vss 12f
Cwcrb  crb  vss 12f
Cwcl   cl   vss 25f
Cwclb  clb  vss 25f
Cwph9t ph9t vss 5f

.ends rx_demux
