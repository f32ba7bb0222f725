* ---------------------------------------------------------------------------
* tx_clkbuf.spice    non-inverting buffer for one TX phase
* ---------------------------------------------------------------------------

.subckt tx_clkbuf in out vdd vss

* The input stage drives mid about as fast as the phase reaches in. A slow
* mid turns each shift of the output stage threshold with process skew and
* temperature into duty-cycle error (11 ps at sf, -40 C and 1.71 V with a
* 4/1.5 input stage), and the input stage's own shift then no longer cancels it.

* input stage
Xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58  $ mid edge close to the input edge
Xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78   $ ratio to Xp1 evens rise and fall delay

* output stage
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 40 fF load, rise under 60 ps slow
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 ad=1.52  as=1.52  pd=11.08 ps=11.08  $ centres the duty error between sf cold and ss hot

* estimated wire load
Cwmid mid vss 2f

.ends tx_clkbuf
