* ---------------------------------------------------------------------------
* rx_sampler.spice    StrongARM sampler with SR latch and trim
* ---------------------------------------------------------------------------

.subckt rx_sampler inp vref clk cal trim0 trim1 trim2 trim3 trim4 q qb vdd vss

* ---------------------------------------------------------------------------
* Calibration switch
* ---------------------------------------------------------------------------

* cal inverter
xcal_n   calb cal   vss  vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ logic only
xcal_p   calb cal   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ logic only

* series gate, open while cal is high
xsw_n    inp  calb  gp   vss sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ about 1 kohm with the pfet
xsw_p    inp  cal   gp   vdd sky130_fd_pr__pfet_01v8 w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ flat resistance near the rails

* gate side tied to vref while cal is high
xtie_n   vref cal   gp   vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, a DC tie only
xtie_p   vref calb  gp   vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, a DC tie only

* Copy of the series gate, always on, so the vref input sees the same
* source resistance and kickback path as the data input.
xref_n   vref vdd   gn   vss sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ matches xsw_n
xref_p   vref vss   gn   vdd sky130_fd_pr__pfet_01v8 w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ matches xsw_p

* ---------------------------------------------------------------------------
* StrongARM comparator
* ---------------------------------------------------------------------------

* tail and input pair
xtail    tail clk   vss  vss sky130_fd_pr__nfet_01v8 w=20    l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ pulls tail low fast, for Vov at ss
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
xpre_x1  x1   clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clears the last decision
xpre_x2  x2   clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clears the last decision

* ---------------------------------------------------------------------------
* Trim DAC
* ---------------------------------------------------------------------------

* Each leg is two stacked devices gated by vref, so its current follows the
* input pair at short length and comes to about 3 mV of threshold per unit
* at ss. Legs on x1 are switched by the code, the copy on x2 is fixed at
* code 16, so code 16 is balanced and code 31 lowers the threshold.

* legs on x1
xleg0a_t x1   vref  n0a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=1 ad=0.186 as=0.186 pd=1.86 ps=1.86   $ unit, short length tracks the pair
xleg0a_b n0a  vref  m0a  vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=1 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ stacked to cut the leg current
xleg0a_s m0a  trim0 tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=1 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ switch, drop small against the leg
xleg1a_t x1   vref  n1a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=2 ad=0.186 as=0.186 pd=1.86 ps=1.86   $ 2 units
xleg1a_b n1a  vref  m1a  vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=2 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 2 units
xleg1a_s m1a  trim1 tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=2 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 2 units
xleg2a_t x1   vref  n2a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=4 ad=0.186 as=0.186 pd=1.86 ps=1.86   $ 4 units
xleg2a_b n2a  vref  m2a  vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=4 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 4 units
xleg2a_s m2a  trim2 tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=4 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 4 units
xleg3a_t x1   vref  n3a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=8 ad=0.186 as=0.186 pd=1.86 ps=1.86   $ 8 units
xleg3a_b n3a  vref  m3a  vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=8 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 8 units
xleg3a_s m3a  trim3 tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=8 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 8 units
xleg4a_t x1   vref  n4a  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=16 ad=0.186 as=0.186 pd=1.86 ps=1.86   $ 16 units
xleg4a_b n4a  vref  m4a  vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=16 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 16 units
xleg4a_s m4a  trim4 tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=16 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 16 units

* fixed copy on x2, bit 4 on and the rest off
xleg0b_t x2   vref  n0b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=1 ad=0.186 as=0.186 pd=1.86 ps=1.86   $ unit, short length tracks the pair
xleg0b_b n0b  vref  m0b  vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=1 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ stacked to cut the leg current
xleg0b_s m0b  vss   tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=1 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ switch, drop small against the leg
xleg1b_t x2   vref  n1b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=2 ad=0.186 as=0.186 pd=1.86 ps=1.86   $ 2 units
xleg1b_b n1b  vref  m1b  vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=2 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 2 units
xleg1b_s m1b  vss   tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=2 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 2 units
xleg2b_t x2   vref  n2b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=4 ad=0.186 as=0.186 pd=1.86 ps=1.86   $ 4 units
xleg2b_b n2b  vref  m2b  vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=4 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 4 units
xleg2b_s m2b  vss   tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=4 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 4 units
xleg3b_t x2   vref  n3b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=8 ad=0.186 as=0.186 pd=1.86 ps=1.86   $ 8 units
xleg3b_b n3b  vref  m3b  vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=8 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 8 units
xleg3b_s m3b  vss   tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=8 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 8 units
xleg4b_t x2   vref  n4b  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 m=16 ad=0.186 as=0.186 pd=1.86 ps=1.86   $ 16 units
xleg4b_b n4b  vref  m4b  vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=16 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 16 units
xleg4b_s m4b  vdd   tail vss sky130_fd_pr__nfet_01v8 w=1.28  l=0.15 m=16 ad=0.371 as=0.371 pd=3.14 ps=3.14   $ 16 units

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

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

Cw_x1     x1   vss 1f
Cw_x2     x2   vss 1f
Cw_o1     o1   vss 1f
Cw_o2     o2   vss 1f
Cw_gp     gp   vss 0.5f
Cw_gn     gn   vss 0.5f
Cw_tail   tail vss 1f

.ends rx_sampler
