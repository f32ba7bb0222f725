* ---------------------------------------------------------------------------
* tx_clkbuf.spice    non-inverting buffer for one TX phase
* ---------------------------------------------------------------------------

.subckt tx_clkbuf in out vdd vss

* input stage
Xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ input near 7 fF
Xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ ratio to Xp1 evens rise and fall delay

* output stage
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 40 fF load, rise under 60 ps slow
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=5   l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ fall matched to the rise

* estimated wire load
Cwmid mid vss 2f

.ends tx_clkbuf
