* ---------------------------------------------------------------------------
* rx_sampler.spice    StrongARM sampler with SR latch and trim
* ---------------------------------------------------------------------------

.subckt rx_sampler inp vref clk cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd vss

* ---------------------------------------------------------------------------
* Calibration switch
* ---------------------------------------------------------------------------

* cal inverter
xcal_n    calb  cal   vss   vss sky130_fd_pr__nfet_01v8     w=6     l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ holds calb against the pad edges coupled through xpad_n
xcal_p    calb  cal   vdd   vdd sky130_fd_pr__pfet_01v8     w=12    l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ holds calb against the pad edges coupled through xpad_n

* The nfets from inp to gp are low-threshold. Standard ones reach about
* 50 kohm at mid-rail at ss, -40 C and 1.71 V, and the comparator then
* carries its previous decision on gp and gn.

* pad switch, open while cal is high
xpad_n    inp   calb  gp_in vss sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ at 6 um gp_in lagged the input by half its step at ss, -40 C
xpad_p    inp   cal   gp_in vdd sky130_fd_pr__pfet_01v8     w=12    l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ flat resistance near the rails

* tie to vref while cal is high
* The tie is two halves in series with their middle node grounded in
* operation. A single tie coupled gp_in, which follows the pad, to vref by
* 1.3 fF through its drawn source and drain strips, and twelve samplers
* put the pad's edges on vref. Each half is as wide as the single tie
* was, so gp_in carries the same diffusion.
xtie_na   vref  cal   tm    vss sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ as wide as the single tie was
xtie_nb   tm    cal   gp_in vss sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ matches xtie_na
xtie_pa   vref  calb  tm    vdd sky130_fd_pr__pfet_01v8     w=12    l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ matches xpad_p
xtie_pb   tm    calb  gp_in vdd sky130_fd_pr__pfet_01v8     w=12    l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ matches xtie_pa
xtie_sh   tm    calb  vss   vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds tm against the pad edges in operation

* series gate, always on, the one path to gp in both modes
xsw_n     gp_in vdd   gp    vss sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ about 3 kohm with the pfet at mid-rail, wide enough to damp the kick at cold
xsw_p     gp_in vss   gp    vdd sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ flat resistance near the rails

* Copy of the pad switch and tie on the reference side, switched by cal
* as the originals are, so gn settles from each kick through the same path
* as gp in both modes. With gn_in tied straight to the DAC the gp side kept
* 50 to 60 mV more of the precharge kick at ss, -40 C and code 0, which
* bent the threshold against the code. With the copies fixed in their
* operating states, the split tie's higher resistance in calibration left
* the offset after trim 9 mV low on average at tt.
xrefpad_n gt    calb  gn_in vss sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ matches xpad_n
xrefpad_p gt    cal   gn_in vdd sky130_fd_pr__pfet_01v8     w=12    l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ matches xpad_p
xreftie_na gt   cal   rtm   vss sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ matches xtie_na
xreftie_nb rtm  cal   gn_in vss sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ matches xtie_nb
xreftie_pa gt   calb  rtm   vdd sky130_fd_pr__pfet_01v8     w=12    l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ matches xtie_pa
xreftie_pb rtm  calb  gn_in vdd sky130_fd_pr__pfet_01v8     w=12    l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6   $ matches xtie_pb
xreftie_sh rtm  calb  vss   vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches xtie_sh

* copy of the series gate on the reference side
xref_n    gn_in vdd   gn    vss sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ matches xsw_n
xref_p    gn_in vss   gn    vdd sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches xsw_p

* ---------------------------------------------------------------------------
* StrongARM comparator
* ---------------------------------------------------------------------------

* tail and input pair
xtail     tail  clk   vss   vss sky130_fd_pr__nfet_01v8     w=40    l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6   $ decision at ss, -40 C and code 127, where the pair's common mode is lowest
xin_p     x1    gp    tail  vss sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ low-threshold for overdrive at ss, -40 C; offset sigma about 6 mV
xin_n     x2    gn    tail  vss sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ low-threshold for overdrive at ss, -40 C; offset sigma about 6 mV

* cross-coupled latch
xlat_n1   o1    o2    x1    vss sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ low-threshold for regeneration at ss, -40 C
xlat_n2   o2    o1    x2    vss sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ low-threshold for regeneration at ss, -40 C
xlat_p1   o1    o2    vdd   vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ least size for matching
xlat_p2   o2    o1    vdd   vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ least size for matching

* precharge
xpre_o1   o1    clk   vdd   vdd sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ drawn in one cell with xpre_x, so it shares its width
xpre_o2   o2    clk   vdd   vdd sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ drawn in one cell with xpre_x, so it shares its width
xpre_x1   x1    clk   vdd   vdd sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ restores x against the wider pair's drains within the precharge half
xpre_x2   x2    clk   vdd   vdd sky130_fd_pr__pfet_01v8     w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ restores x against the wider pair's drains within the precharge half

* ---------------------------------------------------------------------------
* Trim DAC
* ---------------------------------------------------------------------------

* The trim moves gt, not x1 and x2. A 7-bit R-2R ladder between the
* rails gives vdac, and R2 and R1 divide it against vref, so the node is
* vref + alpha*(vdac - vref) at gt, with alpha about 0.068, a step of about
* 0.96 mV and about 61 mV each side of mid code at 1.8 V. Every resistor
* is the same xhigh_po strip, so alpha is a ratio and holds over corners.
* The switches invert the code, so a higher code lowers the threshold.

* bit switches
xdn0      d0    trim0 vss   vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ below 2 kohm against the 266 kohm leg at ss, -40 C
xdp0      d0    trim0 vdd   vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ near the nfet's resistance, so both states weigh alike
xdn1      d1    trim1 vss   vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ below 2 kohm against the 266 kohm leg at ss, -40 C
xdp1      d1    trim1 vdd   vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ near the nfet's resistance, so both states weigh alike
xdn2      d2    trim2 vss   vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ below 2 kohm against the 266 kohm leg at ss, -40 C
xdp2      d2    trim2 vdd   vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ near the nfet's resistance, so both states weigh alike
xdn3      d3    trim3 vss   vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ below 2 kohm against the 266 kohm leg at ss, -40 C
xdp3      d3    trim3 vdd   vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ near the nfet's resistance, so both states weigh alike
xdn4      d4    trim4 vss   vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ below 2 kohm against the 266 kohm leg at ss, -40 C
xdp4      d4    trim4 vdd   vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ near the nfet's resistance, so both states weigh alike
xdn5      d5    trim5 vss   vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ below 2 kohm against the 266 kohm leg at ss, -40 C
xdp5      d5    trim5 vdd   vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ near the nfet's resistance, so both states weigh alike
xdn6      d6    trim6 vss   vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ below 2 kohm against the 266 kohm leg at ss, -40 C
xdp6      d6    trim6 vdd   vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ near the nfet's resistance, so both states weigh alike

* termination, through a switch that is always on
xdterm    dt    vdd   vss   vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches xdn0
xrt      dt    m0    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=40     $ 2R

* 2R legs of one 266 kohm strip and R links of one 133 kohm strip
xrl0     d0    m0    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=40     $ 2R, 1.2 % mismatch sigma
xrl1     d1    m1    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=40     $ 2R
xrs1     m0    m1    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=20     $ unit
xrl2     d2    m2    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=40     $ 2R
xrs2     m1    m2    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=20     $ unit
xrl3     d3    m3    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=40     $ 2R
xrs3     m2    m3    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=20     $ unit
xrl4     d4    m4    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=40     $ 2R
xrs4     m3    m4    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=20     $ unit
xrl5     d5    m5    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=40     $ 2R
xrs5     m4    m5    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=20     $ unit
xrl6     d6    m6    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=40     $ 2R
xrs6     m5    m6    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=20     $ unit

* divider against vref
xr2      m6    gt    vss   sky130_fd_pr__res_xhigh_po w=0.35 l=40     $ 2R, draws at most 2 uA from vref at the end codes
xr1      gt    vref  vss   sky130_fd_pr__res_xhigh_po w=0.35 l=4.5    $ about 33 kohm, sets alpha

* Decoupling of gt, so the kick through the reference copies meets a
* stiff node as the kick through xsw does at the pad. Without it the
* mid-code threshold sat 77 mV from vref.
xcdec     vss   gt    vss   vss sky130_fd_pr__nfet_01v8     w=5     l=7    ad=1.45 as=1.45 pd=10.6 ps=10.6   $ about 300 fF, in inversion at every corner

* ---------------------------------------------------------------------------
* NAND SR latch
* ---------------------------------------------------------------------------

* The o1 and o2 gates sit at the bottom of each stack, so their load does
* not depend on the stored state. With them on top the sampler showed a
* few mV of hysteresis between decisions.
xsq_p1    q     o1    vdd   vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fast rise, this edge is timed
xsq_p2    q     qb    vdd   vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches xsq_p1
xsq_n1    q     qb    sq    vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair
xsq_n2    sq    o1    vss   vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair

xsqb_p1   qb    o2    vdd   vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fast rise, this edge is timed
xsqb_p2   qb    q     vdd   vdd sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches xsqb_p1
xsqb_n1   qb    q     sqb   vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair
xsqb_n2   sqb   o2    vss   vss sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair

.ends rx_sampler
