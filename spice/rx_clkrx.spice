* ---------------------------------------------------------------------------
* rx_clkrx.spice    forwarded-clock CMOS receiver
* ---------------------------------------------------------------------------

.subckt rx_clkrx pad out vdd vss

* input inverter
Xmn1 n1 pad vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  ; keeps the pad load under 20 fF
Xmp1 n1 pad vdd vdd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.015 as=1.015 pd=7.58  ps=7.58  ; threshold near vdd/2 for duty cycle

* gain stages
Xmn2 n2 n1  vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; restores the slow first edge
Xmp2 n2 n1  vdd vdd sky130_fd_pr__pfet_01v8 w=4.5  l=0.15 ad=1.305 as=1.305 pd=9.58  ps=9.58  ; balanced with xmn2
Xmn3 n3 n2  vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  ; fanout of about two
Xmp3 n3 n2  vdd vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58 ; balanced with xmn3

* output driver
Xmn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58 ; 20 fF DLL input with a sharp edge
Xmp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 ad=3.335 as=3.335 pd=23.58 ps=23.58 ; balanced with xmn4

* wiring estimate
Cwn1  n1  vss 0.5f
Cwn2  n2  vss 0.5f
Cwn3  n3  vss 1f
Cwout out vss 3f

.ends rx_clkrx
