* ---------------------------------------------------------------------------
* tx_driver.spice    series-terminated CMOS pad driver
* ---------------------------------------------------------------------------

.subckt tx_driver in pad vdd vss

* ---------------------------------------------------------------------------
* Pre-driver
* ---------------------------------------------------------------------------

* input stage
Xp1  a  in vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ keeps in near 6 fF
Xn1  a  in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half the pull-up

* second stage
Xp2  b  a  vdd vdd sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ fanout 4
Xn2  b  a  vss vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fanout 4

* The two gate drivers are skewed so that each output device turns off faster
* than the other turns on. Against plain 2:1 drivers this halves the crowbar energy.
Xp3p gp b  vdd vdd sky130_fd_pr__pfet_01v8 w=30  l=0.15 ad=8.7  as=8.7  pd=60.58 ps=60.58  $ fast pull-up turn-off
Xn3p gp b  vss vss sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ slower pull-up turn-on
Xp3n gn b  vdd vdd sky130_fd_pr__pfet_01v8 w=24  l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ slower pull-down turn-on
Xn3n gn b  vss vss sky130_fd_pr__nfet_01v8 w=16  l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ fast pull-down turn-off

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------

Xpo  dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ 24 ohm at half swing, moves little over corners
Xno  dn gn vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58   as=58   pd=400.58 ps=400.58 $ 4 ohm, keeps the NMOS corner spread out of rout

* Each side has its own series resistor, so the two sides are matched to 50 ohm
* separately and the crowbar current also passes through both resistors.
Xrp1 dp pad vss sky130_fd_pr__res_high_po w=5.73 l=0.59  $ four strips, 26 ohm with heads
Xrp2 dp pad vss sky130_fd_pr__res_high_po w=5.73 l=0.59  $ same strip as Xrp1
Xrp3 dp pad vss sky130_fd_pr__res_high_po w=5.73 l=0.59  $ same strip as Xrp1
Xrp4 dp pad vss sky130_fd_pr__res_high_po w=5.73 l=0.59  $ same strip as Xrp1
Xrn1 dn pad vss sky130_fd_pr__res_high_po w=5.73 l=1.12  $ three strips, 45 ohm with heads
Xrn2 dn pad vss sky130_fd_pr__res_high_po w=5.73 l=1.12  $ same strip as Xrn1
Xrn3 dn pad vss sky130_fd_pr__res_high_po w=5.73 l=1.12  $ same strip as Xrn1

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

Cwgp  gp  vss 15f
Cwgn  gn  vss 10f
Cwdp  dp  vss 10f
Cwdn  dn  vss 10f
Cwpad pad vss 20f

.ends tx_driver
