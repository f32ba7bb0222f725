* ---------------------------------------------------------------------------
* rx_sampler.spice    StrongARM sampler with SR latch and trim
* ---------------------------------------------------------------------------

.subckt rx_sampler inp vref clk cal trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* ---------------------------------------------------------------------------
* Calibration switch
* ---------------------------------------------------------------------------

* cal inverter
xcal_n   calb cal   vss  vss sky130_fd_pr__nfet_01v8 w=6     l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ holds calb against the pad edges coupled through xpad_n
xcal_p   calb cal   vdd  vdd sky130_fd_pr__pfet_01v8 w=12    l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ holds calb against the pad edges coupled through xpad_n

* Each decision kicks gp, and the kick drains through the series gate and
* then through the pad switch in operation or the tie during cal. The
* series gate carries both, and the pad switch and tie are four times its
* width, so their mismatch moves the cal code little. A tie on gp itself
* put the cal code up to 21 mV from the threshold with cal low.

* pad switch, open while cal is high
xpad_n   inp  calb  gp_in vss sky130_fd_pr__nfet_01v8 w=6     l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ low resistance against the series gate
xpad_p   inp  cal   gp_in vdd sky130_fd_pr__pfet_01v8 w=12    l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ flat resistance near the rails

* tie to vref while cal is high
xtie_n   vref cal   gp_in vss sky130_fd_pr__nfet_01v8 w=6     l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ matches xpad_n
xtie_p   vref calb  gp_in vdd sky130_fd_pr__pfet_01v8 w=12    l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ matches xpad_p

* series gate, always on
xsw_n    gp_in vdd  gp   vss sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 3.9 kohm with the pfet, 5 kohm with the pad switch
xsw_p    gp_in vss  gp   vdd sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ flat resistance near the rails

* Copy of the pad switch and series gate, always on, so the vref input
* sees the same source resistance and kickback path as the data input.
xrefpad_n vref vdd  gn_in vss sky130_fd_pr__nfet_01v8 w=6     l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ matches xpad_n
xrefpad_p vref vss  gn_in vdd sky130_fd_pr__pfet_01v8 w=12    l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ matches xpad_p
xref_n   gn_in vdd  gn   vss sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches xsw_n
xref_p   gn_in vss  gn   vdd sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches xsw_p

* ---------------------------------------------------------------------------
* StrongARM comparator
* ---------------------------------------------------------------------------

* tail and input pair
xtail    tail clk   vss  vss sky130_fd_pr__nfet_01v8 w=38    l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58   $ pulls tail low fast against the load of 63 leg units, decision at ss
xin_p    x1   gp    tail vss sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ offset sigma about 6 mV
xin_n    x2   gn    tail vss sky130_fd_pr__nfet_01v8 w=8     l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ offset sigma about 6 mV

* cross-coupled latch
xlat_n1  o1   o2    x1   vss sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ least size for matching
xlat_n2  o2   o1    x2   vss sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ least size for matching
xlat_p1  o1   o2    vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ least size for matching
xlat_p2  o2   o1    vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ least size for matching

* precharge
xpre_o1  o1   clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ restores in under 1 ns
xpre_o2  o2   clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ restores in under 1 ns
xpre_x1  x1   clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ x leads o in precharge against the leg load, else the latch nfet pulls the high o down
xpre_x2  x2   clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ x leads o in precharge against the leg load, else the latch nfet pulls the high o down

* ---------------------------------------------------------------------------
* Trim DAC
* ---------------------------------------------------------------------------

* The legs draw about 50 fC through their gates on each rising clock edge,
* because their sources follow the tail. Their gates sit on vb, a copy of
* vref behind xrb and xcb, so that charge dips vb by about 20 mV instead of
* moving the shared vref. vb carries no DC current and settles to vref.
xrb      vref vb    vss  sky130_fd_pr__res_xhigh_po w=0.35 l=30   $ about 220 kohm, passes only the ripple
xcb      vss  vb    vss  vss sky130_fd_pr__nfet_01v8 w=5     l=5    m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 3 pF, four times the MIM density, vb is in inversion at every corner

* Each leg is a 0.64/0.15 device over a 0.64/0.33 device, both on vb, with
* a switch to the tail, so its current follows the input pair. Legs on x1 follow the code,
* the copy on x2 is fixed at code 32, so code 32 is balanced and code 63
* lowers the threshold. Leg diffusions are shared between neighbouring
* fingers, so each device carries half a contacted drain and source.
* Every device placed with m also carries mult, because the kit divides
* its mismatch by mult and not by m. Without it a 32-unit leg takes the
* mismatch of a single unit.

* legs on x1
xleg0a_t x1    vb    n0a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=1 mult=1  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ unit, 0.64 um or wider tracks the pair
xleg0a_b n0a   vb    m0a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.33 m=1 mult=1  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ longer, sets the unit against the pair
xleg0a_s m0a   trim0 tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=1 mult=1  ad=0.186 as=0.186 pd=1.57 ps=1.57   $ switch, drop small against the leg
xleg1a_t x1    vb    n1a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=2 mult=2  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 2 units
xleg1a_b n1a   vb    m1a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.33 m=2 mult=2  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 2 units
xleg1a_s m1a   trim1 tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=2 mult=2  ad=0.186 as=0.186 pd=1.57 ps=1.57   $ 2 units
xleg2a_t x1    vb    n2a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=4 mult=4  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 4 units
xleg2a_b n2a   vb    m2a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.33 m=4 mult=4  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 4 units
xleg2a_s m2a   trim2 tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=4 mult=4  ad=0.186 as=0.186 pd=1.57 ps=1.57   $ 4 units
xleg3a_t x1    vb    n3a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=8 mult=8  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 8 units
xleg3a_b n3a   vb    m3a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.33 m=8 mult=8  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 8 units
xleg3a_s m3a   trim3 tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=8 mult=8  ad=0.186 as=0.186 pd=1.57 ps=1.57   $ 8 units
xleg4a_t x1    vb    n4a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=16 mult=16 ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 16 units
xleg4a_b n4a   vb    m4a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.33 m=16 mult=16 ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 16 units
xleg4a_s m4a   trim4 tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=16 mult=16 ad=0.186 as=0.186 pd=1.57 ps=1.57   $ 16 units
xleg5a_t x1    vb    n5a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=32 mult=32 ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 32 units
xleg5a_b n5a   vb    m5a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.33 m=32 mult=32 ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 32 units
xleg5a_s m5a   trim5 tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=32 mult=32 ad=0.186 as=0.186 pd=1.57 ps=1.57   $ 32 units

* fixed copy on x2, bit 5 on and the rest off
xleg0b_t x2    vb    n0b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=1 mult=1  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ unit, 0.64 um or wider tracks the pair
xleg0b_b n0b   vb    m0b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.33 m=1 mult=1  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ longer, sets the unit against the pair
xleg0b_s m0b   vss   tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=1 mult=1  ad=0.186 as=0.186 pd=1.57 ps=1.57   $ switch, drop small against the leg
xleg1b_t x2    vb    n1b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=2 mult=2  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 2 units
xleg1b_b n1b   vb    m1b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.33 m=2 mult=2  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 2 units
xleg1b_s m1b   vss   tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=2 mult=2  ad=0.186 as=0.186 pd=1.57 ps=1.57   $ 2 units
xleg2b_t x2    vb    n2b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=4 mult=4  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 4 units
xleg2b_b n2b   vb    m2b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.33 m=4 mult=4  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 4 units
xleg2b_s m2b   vss   tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=4 mult=4  ad=0.186 as=0.186 pd=1.57 ps=1.57   $ 4 units
xleg3b_t x2    vb    n3b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=8 mult=8  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 8 units
xleg3b_b n3b   vb    m3b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.33 m=8 mult=8  ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 8 units
xleg3b_s m3b   vss   tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=8 mult=8  ad=0.186 as=0.186 pd=1.57 ps=1.57   $ 8 units
xleg4b_t x2    vb    n4b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=16 mult=16 ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 16 units
xleg4b_b n4b   vb    m4b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.33 m=16 mult=16 ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 16 units
xleg4b_s m4b   vss   tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=16 mult=16 ad=0.186 as=0.186 pd=1.57 ps=1.57   $ 16 units
xleg5b_t x2    vb    n5b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=32 mult=32 ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 32 units
xleg5b_b n5b   vb    m5b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.33 m=32 mult=32 ad=0.093 as=0.093 pd=0.93 ps=0.93   $ 32 units
xleg5b_s m5b   vdd   tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=32 mult=32 ad=0.186 as=0.186 pd=1.57 ps=1.57   $ 32 units

* ---------------------------------------------------------------------------
* NAND SR latch
* ---------------------------------------------------------------------------

* The o1 and o2 gates sit at the bottom of each stack, so their load does
* not depend on the stored state. With them on top the sampler showed a
* few mV of hysteresis between decisions.
xsq_p1   q    o1    vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fast rise, this edge is timed
xsq_p2   q    qb    vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches xsq_p1
xsq_n1   q    qb    sq   vss sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair
xsq_n2   sq   o1    vss  vss sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair

xsqb_p1  qb   o2    vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fast rise, this edge is timed
xsqb_p2  qb   q     vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches xsqb_p1
xsqb_n1  qb   q     sqb  vss sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair
xsqb_n2  sqb  o2    vss  vss sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair

.ends rx_sampler
