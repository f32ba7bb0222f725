* ---------------------------------------------------------------------------
* tx_ser2.spice    word register and 2:1 nibble serialiser
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Flop
* ---------------------------------------------------------------------------
* Dynamic master-slave flop on a shared clock pair. Neither node has a
* keeper, because no node in this block holds for more than 3 ns and a
* floating node loses only about 1 mV per ns at ss_125C_1v71. The clocks
* must keep running for the flops and latches to hold their data.
.subckt tx_ser2_flop d c cb q vdd vss params: wn=0.42 wp=0.84

* master, open while c is low
Xmn     d      cb     m      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xmp     d      c      m      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xin     mb     m      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xip     mb     m      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet

* slave, open while c is high
Xsn     mb     c      s      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xsp     mb     cb     s      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xon     q      s      vss    vss  sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; set by the instance load
Xop     q      s      vdd    vdd  sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; set by the instance load

.ends tx_ser2_flop

* ---------------------------------------------------------------------------
* Latch
* ---------------------------------------------------------------------------
* Dynamic latch, open while g is high, with a buffered true output.
.subckt tx_ser2_latch d g gb q vdd vss

Xtn     d      g      n      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xtp     d      gb     n      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xin     nb     n      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xip     nb     n      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet
Xon     q      nb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one mux gate
Xop     q      nb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet

.ends tx_ser2_latch

.subckt tx_ser2 d0 d1 d2 d3 d4 d5 d6 d7 clk250 ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd vss

* ---------------------------------------------------------------------------
* Clock pairs
* ---------------------------------------------------------------------------
* Every pin sees the same 1/2 um inverter, so the four phases carry equal
* loads from this block and tx_clkbuf delays them equally.

Xw1n    wcb    clk250 vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; pin load as ck0
Xw1p    wcb    clk250 vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; twice the nfet
Xw2n    wc     wcb    vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 ; eight flops and e1
Xw2p    wc     wcb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 ; twice the nfet

Xk0an   k0b    ck0    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; equal pin loads
Xk0ap   k0b    ck0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; twice the nfet
Xk0cn   k0     k0b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; one flop
Xk0cp   k0     k0b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 ; twice the nfet

Xk90an  k90b   ck90   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; equal pin loads
Xk90ap  k90b   ck90   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; twice the nfet
Xk90cn  k90    k90b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; one flop
Xk90cp  k90    k90b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 ; twice the nfet

Xk180an k180b  ck180  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; equal pin loads
Xk180ap k180b  ck180  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; twice the nfet
Xk180cn k180   k180b  vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; one flop
Xk180cp k180   k180b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 ; twice the nfet

Xk270an k270b  ck270  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; equal pin loads
Xk270ap k270b  ck270  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; twice the nfet
Xk270cn k270   k270b  vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; two flops and a latch
Xk270cp k270   k270b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 ; twice the nfet

* ---------------------------------------------------------------------------
* Word register on clk250
* ---------------------------------------------------------------------------
Xr0     d0     wc     wcb    r0     vdd vss tx_ser2_flop
Xr1     d1     wc     wcb    r1     vdd vss tx_ser2_flop
Xr2     d2     wc     wcb    r2     vdd vss tx_ser2_flop
Xr3     d3     wc     wcb    r3     vdd vss tx_ser2_flop
Xr4     d4     wc     wcb    r4     vdd vss tx_ser2_flop
Xr5     d5     wc     wcb    r5     vdd vss tx_ser2_flop
Xr6     d6     wc     wcb    r6     vdd vss tx_ser2_flop
Xr7     d7     wc     wcb    r7     vdd vss tx_ser2_flop

* ---------------------------------------------------------------------------
* Nibble selects
* ---------------------------------------------------------------------------
* e1 samples clk250 on ck270, 1.5 ns after the ck0 edge that clk250 follows
* and near the middle of its high phase. e3 is e1 held while ck270 is high,
* so it moves on the falling ck270 edge, at least 0.5 ns clear of the ck270
* and ck0 edges on which it is read.
Xe1     wc     k270   k270b  e1     vdd vss tx_ser2_flop wn=0.65 wp=1.3
Xe1bn   e1b    e1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four mux gates
Xe1bp   e1b    e1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet

Xe3tn   e1     k270b  e3n    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xe3tp   e1     k270   e3n    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xe3bn   e3b    e3n    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four mux gates and e3
Xe3bp   e3b    e3n    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet
Xe3n    e3     e3b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four mux gates
Xe3p    e3     e3b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet

* ---------------------------------------------------------------------------
* Nibble latches
* ---------------------------------------------------------------------------
* ld is high while ck270 is low and e1 is high, once a word from 2.5 ns to
* 3.5 ns after the ck0 edge that clk250 follows, while the word register is
* steady. e1 moves only after k270b has fallen, so ld cannot glitch.
Xldn1   ldb    k270b  ldx    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; stack of two
Xldn2   ldx    e1     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; stack of two
Xldp1   ldb    k270b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; six latch gates
Xldp2   ldb    e1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; six latch gates
Xldn    ld     ldb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; six latch gates
Xldp    ld     ldb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 ; twice the nfet

* r0 and r1 need no latch, because o0 and o1 take them at least 0.5 ns
* before the next clk250 edge.
Xa2     r2     ld     ldb    a2     vdd vss tx_ser2_latch
Xa3     r3     ld     ldb    a3     vdd vss tx_ser2_latch
Xb4     r4     ld     ldb    b4     vdd vss tx_ser2_latch
Xb5     r5     ld     ldb    b5     vdd vss tx_ser2_latch
Xb6     r6     ld     ldb    b6     vdd vss tx_ser2_latch
Xb7     r7     ld     ldb    b7     vdd vss tx_ser2_latch

* ---------------------------------------------------------------------------
* Output flops, each on the phase opposite its mux window
* ---------------------------------------------------------------------------
* q(k) changes a flop delay after ck(k+2) rises, which is 1 ns before window
* k opens. Each select is high for the first nibble.
*
* b7 is reloaded as ck270 falls, on the ck90 edge on which o3 takes it. The
* gate and the latch delay the reload past the close of the o3 master.

* o0
Xo0an   r0     e1     o0d    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo0ap   r0     e1b    o0d    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo0bn   b4     e1b    o0d    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo0bp   b4     e1     o0d    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo0     o0d    k180   k180b  q0     vdd vss tx_ser2_flop wn=1 wp=2

* o1
Xo1an   r1     e3     o1d    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo1ap   r1     e3b    o1d    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo1bn   b5     e3b    o1d    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo1bp   b5     e3     o1d    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo1     o1d    k270   k270b  q1     vdd vss tx_ser2_flop wn=1 wp=2

* o2
Xo2an   a2     e3     o2d    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo2ap   a2     e3b    o2d    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo2bn   b6     e3b    o2d    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo2bp   b6     e3     o2d    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo2     o2d    k0     k0b    q2     vdd vss tx_ser2_flop wn=1 wp=2

* o3
Xo3an   a3     e1b    o3d    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo3ap   a3     e1     o3d    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo3bn   b7     e1     o3d    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo3bp   b7     e1b    o3d    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Xo3     o3d    k90    k90b   q3     vdd vss tx_ser2_flop wn=1 wp=2

* wiring estimate
Cwwc    wc    vss 6f
Cwwcb   wcb   vss 6f
Cwld    ld    vss 4f
Cwldb   ldb   vss 4f
Cwe1    e1    vss 3f
Cwe1b   e1b   vss 3f
Cwe3    e3    vss 3f
Cwe3b   e3b   vss 3f
Cwq0    q0    vss 3f
Cwq1    q1    vss 3f
Cwq2    q2    vss 3f
Cwq3    q3    vss 3f

.ends tx_ser2

