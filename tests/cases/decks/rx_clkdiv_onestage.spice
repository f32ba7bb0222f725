* ---------------------------------------------------------------------------
* rx_clkdiv_onestage.spice    rx_clkdiv with one synchroniser flop
* ---------------------------------------------------------------------------

* Test fixture only. A copy of rx_clkdiv in which two inverters replace the
* second synchroniser flop, so clk250 starts one ph9 edge early.

.subckt rx_clkdiv ph9 rstb clk250 vdd vss

* ---------------------------------------------------------------------------
* local clock
* ---------------------------------------------------------------------------
Xmck1n ckb ph9 vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  ; ph9 load near 7 fF
Xmck1p ckb ph9 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.015 as=1.015 pd=7.58  ps=7.58  ; threshold near vdd/2
Xmck2n ck  ckb vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; drives twelve clock gates
Xmck2p ck  ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4.5  l=0.15 ad=1.305 as=1.305 pd=9.58  ps=9.58  ; balanced with xmck2n

* ---------------------------------------------------------------------------
* reset input buffer
* ---------------------------------------------------------------------------
* Its delay is kept close to that of the local clock, which places the
* sampling point of the first flop near the ph9 pin edge.
Xmrs1n rsn  rstb vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; matches the local clock delay
Xmrs1p rsn  rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.653 as=0.653 pd=5.08  ps=5.08  ; matches the local clock delay
Xmrs2n rb   rsn  vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  ; drives eight reset gates
Xmrs2p rb   rsn  vdd vdd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.015 as=1.015 pd=7.58  ps=7.58  ; drives eight reset gates

* ---------------------------------------------------------------------------
* first synchroniser flop, d tied high
* ---------------------------------------------------------------------------

* input gate, open while ck low
Xm1tn s1m ckb vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; minimum logic
Xm1tp s1m ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; minimum logic

* master nand with reset
Xm1ap s1n s1m  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; minimum logic
Xm1bp s1n rb   vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; minimum logic
Xm1an s1n s1m  s1x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; stack of two
Xm1bn s1x rb   vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; stack of two

* master keeper, on while ck high
Xm1kp1 s1y s1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; clocked keeper, no contention
Xm1kp2 s1m ckb s1y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; clocked keeper, no contention
Xm1kn2 s1m ck  s1z vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; clocked keeper, no contention
Xm1kn1 s1z s1n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; clocked keeper, no contention

* slave gate, open while ck high
Xm1sn s1s ck  s1n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; minimum logic
Xm1sp s1s ckb s1n vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; minimum logic

* slave keeper nand with reset, on while ck low
Xm1hp0 s1u ck   vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; pulls the slave high on reset
Xm1hp1 s1s s1q  s1u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; pulls the slave high on reset
Xm1hp2 s1s rb   s1u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; pulls the slave high on reset
Xm1hn1 s1s s1q  s1v vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; clocked keeper, no contention
Xm1hn2 s1v rb   s1w vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; clocked keeper, no contention
Xm1hn3 s1w ckb  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; clocked keeper, no contention

* output inverter
Xm1qn s1q s1s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; minimum logic
Xm1qp s1q s1s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; minimum logic

* ---------------------------------------------------------------------------
* second synchroniser flop dropped
* ---------------------------------------------------------------------------
Xm2qn s2b s1q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; minimum logic
Xm2qp s2b s1q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; minimum logic
Xm2rn s2q s2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; minimum logic
Xm2rp s2q s2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; minimum logic

* ---------------------------------------------------------------------------
* toggle flop, reset by the synchroniser
* ---------------------------------------------------------------------------

* input gate, open while ck low
Xm3tn tgm ckb tqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; minimum logic
Xm3tp tgm ck  tqb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; minimum logic

* master nand with reset
Xm3ap tgn tgm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; minimum logic
Xm3bp tgn s2q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; minimum logic
Xm3an tgn tgm tgx vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; stack of two
Xm3bn tgx s2q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; stack of two

* master keeper, on while ck high
Xm3kp1 tgy tgn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; clocked keeper, no contention
Xm3kp2 tgm ckb tgy vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; clocked keeper, no contention
Xm3kn2 tgm ck  tgz vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; clocked keeper, no contention
Xm3kn1 tgz tgn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; clocked keeper, no contention

* slave gate, open while ck high
Xm3sn tgs ck  tgn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; minimum logic
Xm3sp tgs ckb tgn vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; minimum logic

* slave keeper nand with reset, on while ck low
Xm3hp0 tgu ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; pulls the slave high on reset
Xm3hp1 tgs tq  tgu vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; pulls the slave high on reset
Xm3hp2 tgs s2q tgu vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; pulls the slave high on reset
Xm3hn1 tgs tq  tgv vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; clocked keeper, no contention
Xm3hn2 tgv s2q tgw vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; clocked keeper, no contention
Xm3hn3 tgw ckb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; clocked keeper, no contention

* output and feedback inverters
Xm3qn  tq  tgs vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; drives feedback and output buffer
Xm3qp  tq  tgs vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.653 as=0.653 pd=5.08  ps=5.08  ; balanced with xm3qn
Xm3fn  tqb tq  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; minimum logic
Xm3fp  tqb tq  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1   ; minimum logic

* ---------------------------------------------------------------------------
* clk250 driver
* ---------------------------------------------------------------------------
Xmo1n cko  tq  vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; fanout of about four
Xmo1p cko  tq  vdd vdd sky130_fd_pr__pfet_01v8 w=4.5  l=0.15 ad=1.305 as=1.305 pd=9.58  ps=9.58  ; balanced with xmo1n
Xmo2n clk250 cko vss vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 ; 110 fF of demux and logic
Xmo2p clk250 cko vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22  as=5.22  pd=36.58 ps=36.58 ; balanced with xmo2n

* wiring estimate
Cwck  ck     vss 3f
Cwckb ckb    vss 3f
Cwout clk250 vss 5f

.ends rx_clkdiv
