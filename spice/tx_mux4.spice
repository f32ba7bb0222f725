* ---------------------------------------------------------------------------
* tx_mux4.spice    quarter-rate 4:1 serial mux
* ---------------------------------------------------------------------------

.subckt tx_mux4 q0 q1 q2 q3 ck0 ck90 ck180 ck270 out vdd vss

* ---------------------------------------------------------------------------
* Window decode
* ---------------------------------------------------------------------------
* Window k is ck(k) high with ck(k+1) low, which is ck(k) and ck(k+3) both
* high. wb(k) comes from a nand of those two and w(k) from a nor of their
* complements, in parallel, so neither waits for an inverter. The opening
* phase sits next to the output in both stacks.

* window 0, ck0 and ck270
Xg0n1 wb0  ck0   g0x  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  ; stack of two
Xg0n2 g0x  ck270 vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  ; stack of two
Xg0p1 wb0  ck0   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes
Xg0p2 wb0  ck270 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes
Xh0p1 w0   ck180 h0x  vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  ; matches the nand fall
Xh0p2 h0x  ck90  vdd  vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  ; matches the nand fall
Xh0n1 w0   ck180 vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes
Xh0n2 w0   ck90  vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes

* window 1, ck90 and ck0
Xg1n1 wb1  ck90  g1x  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  ; stack of two
Xg1n2 g1x  ck0   vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  ; stack of two
Xg1p1 wb1  ck90  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes
Xg1p2 wb1  ck0   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes
Xh1p1 w1   ck270 h1x  vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  ; matches the nand fall
Xh1p2 h1x  ck180 vdd  vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  ; matches the nand fall
Xh1n1 w1   ck270 vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes
Xh1n2 w1   ck180 vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes

* window 2, ck180 and ck90
Xg2n1 wb2  ck180 g2x  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  ; stack of two
Xg2n2 g2x  ck90  vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  ; stack of two
Xg2p1 wb2  ck180 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes
Xg2p2 wb2  ck90  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes
Xh2p1 w2   ck0   h2x  vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  ; matches the nand fall
Xh2p2 h2x  ck270 vdd  vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  ; matches the nand fall
Xh2n1 w2   ck0   vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes
Xh2n2 w2   ck270 vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes

* window 3, ck270 and ck180
Xg3n1 wb3  ck270 g3x  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  ; stack of two
Xg3n2 g3x  ck180 vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  ; stack of two
Xg3p1 wb3  ck270 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes
Xg3p2 wb3  ck180 vdd  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes
Xh3p1 w3   ck90  h3x  vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  ; matches the nand fall
Xh3p2 h3x  ck0   vdd  vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  ; matches the nand fall
Xh3n1 w3   ck90  vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes
Xh3n2 w3   ck0   vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; one device closes

* ---------------------------------------------------------------------------
* Data branches onto z
* ---------------------------------------------------------------------------
* Only the open branch touches z, through its window device. The middle node
* of every closed branch is reset to its rail, so each branch opens from the
* same state whatever the earlier bits were, to avoid data-dependent jitter.

* bit 0
Xb0n1 z    w0    b0n  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stack of two
Xb0n2 b0n  q0    vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stack of two
Xb0n3 b0n  wb0   vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; reset has 1.5 ns
Xb0p1 z    wb0   b0p  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; twice the pull-down
Xb0p2 b0p  q0    vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; twice the pull-down
Xb0p3 b0p  w0    vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; reset has 1.5 ns

* bit 1
Xb1n1 z    w1    b1n  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stack of two
Xb1n2 b1n  q1    vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stack of two
Xb1n3 b1n  wb1   vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; reset has 1.5 ns
Xb1p1 z    wb1   b1p  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; twice the pull-down
Xb1p2 b1p  q1    vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; twice the pull-down
Xb1p3 b1p  w1    vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; reset has 1.5 ns

* bit 2
Xb2n1 z    w2    b2n  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stack of two
Xb2n2 b2n  q2    vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stack of two
Xb2n3 b2n  wb2   vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; reset has 1.5 ns
Xb2p1 z    wb2   b2p  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; twice the pull-down
Xb2p2 b2p  q2    vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; twice the pull-down
Xb2p3 b2p  w2    vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; reset has 1.5 ns

* bit 3
Xb3n1 z    w3    b3n  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stack of two
Xb3n2 b3n  q3    vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stack of two
Xb3n3 b3n  wb3   vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88  ; reset has 1.5 ns
Xb3p1 z    wb3   b3p  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; twice the pull-down
Xb3p2 b3p  q3    vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; twice the pull-down
Xb3p3 b3p  w3    vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; reset has 1.5 ns

* ---------------------------------------------------------------------------
* Output inverter
* ---------------------------------------------------------------------------
Xon   out  z     vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; about 10 fF of pre-driver
Xop   out  z     vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; balanced with xon

* wiring estimate
Cwz   z    vss 3f
Cwout out  vss 5f

.ends tx_mux4
