* ---------------------------------------------------------------------------
* rx_clkbuf.spice    sampling-phase clock buffer
* ---------------------------------------------------------------------------

.subckt rx_clkbuf in out vdd vss

* input stage
Xmn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  ; area holds the mismatch delay near 1 ps
Xmp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.958 as=1.958 pd=14.08 ps=14.08 ; 2.25x nfet for a centred threshold

* output stage
Xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58 ; falls within 50 ps into one drawn sampler and wire at ss
Xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=28   l=0.15 ad=8.12  as=8.12  pd=56.58 ps=56.58 ; rising edge starts the sampler, one drawn sampler and wire under 50 ps at ss

* wiring estimate
Cwmid mid vss 1f
Cwout out vss 3f

.ends rx_clkbuf
