rx_sampler vref ripple deck, twelve phases with cal low
* ---------------------------------------------------------------------------
* rx_sampler_ripple.sp    vref ripple from twelve clocked samplers
* ---------------------------------------------------------------------------

vsup     vdd   0     {vdd}
vmid     mid   0     {vdd/2}

* PRBS7 (x^7 + x^6 + 1, register all ones) from its bit 90, 72 bits at
* 2 Gb/s with 30 ps edges, bit k from 0.2 ns + k UI. The stream opens in a
* run of zeros, so the operating point is taken with the pad low, which
* cuts the samplers' start-up charge by about a quarter. Bits 30 to 42
* hold the longest runs, seven ones and then six zeros.
vprbs    prbs  0     pwl(
+ 0 0 1.700n 0 1.730n {vdd} 2.700n {vdd} 2.730n 0 3.200n 0
+ 3.230n {vdd} 3.700n {vdd} 3.730n 0 4.700n 0 4.730n {vdd} 5.200n {vdd}
+ 5.230n 0 5.700n 0 5.730n {vdd} 7.200n {vdd} 7.230n 0 7.700n 0
+ 7.730n {vdd} 9.200n {vdd} 9.230n 0 10.200n 0 10.230n {vdd} 11.200n {vdd}
+ 11.230n 0 12.200n 0 12.230n {vdd} 12.700n {vdd} 12.730n 0 13.200n 0
+ 13.230n {vdd} 13.700n {vdd} 13.730n 0 14.200n 0 14.230n {vdd} 14.700n {vdd}
+ 14.730n 0 15.200n 0 15.230n {vdd} 18.700n {vdd} 18.730n 0 21.700n 0
+ 21.730n {vdd} 22.200n {vdd} 22.230n 0 24.700n 0 24.730n {vdd} 25.700n {vdd}
+ 25.730n 0 27.700n 0 27.730n {vdd} 28.200n {vdd} 28.230n 0 28.700n 0
+ 28.730n {vdd} 29.200n {vdd} 29.230n 0 30.700n 0 30.730n {vdd} 32.700n {vdd}
+ 32.730n 0 33.700n 0 33.730n {vdd} 34.200n {vdd} 34.230n 0 35.700n 0
+ 35.730n {vdd} )

* ---------------------------------------------------------------------------
* Ripple lane: twelve samplers on twelve phases, cal low, PRBS at the pad
* ---------------------------------------------------------------------------

* cref has the value of rx_vrefcap at the low corner. It is a bench element
* so that the deck also runs where the sampler is the only cell.
rinr     prbs  inpr  51
rrefr    mid   vrefr 500
cref     vrefr 0     5.8p

* phases T/12 apart, each through its own 100 ohm
vph0  p0  0 pulse(0 {vdd} {0.3n+0*166.67p}  40p 40p 0.96n 2n)
vph1  p1  0 pulse(0 {vdd} {0.3n+1*166.67p}  40p 40p 0.96n 2n)
vph2  p2  0 pulse(0 {vdd} {0.3n+2*166.67p}  40p 40p 0.96n 2n)
vph3  p3  0 pulse(0 {vdd} {0.3n+3*166.67p}  40p 40p 0.96n 2n)
vph4  p4  0 pulse(0 {vdd} {0.3n+4*166.67p}  40p 40p 0.96n 2n)
vph5  p5  0 pulse(0 {vdd} {0.3n+5*166.67p}  40p 40p 0.96n 2n)
vph6  p6  0 pulse(0 {vdd} {0.3n+6*166.67p}  40p 40p 0.96n 2n)
vph7  p7  0 pulse(0 {vdd} {0.3n+7*166.67p}  40p 40p 0.96n 2n)
vph8  p8  0 pulse(0 {vdd} {0.3n+8*166.67p}  40p 40p 0.96n 2n)
vph9  p9  0 pulse(0 {vdd} {0.3n+9*166.67p}  40p 40p 0.96n 2n)
vph10 p10 0 pulse(0 {vdd} {0.3n+10*166.67p} 40p 40p 0.96n 2n)
vph11 p11 0 pulse(0 {vdd} {0.3n+11*166.67p} 40p 40p 0.96n 2n)
rph0  p0  ph0  100
rph1  p1  ph1  100
rph2  p2  ph2  100
rph3  p3  ph3  100
rph4  p4  ph4  100
rph5  p5  ph5  100
rph6  p6  ph6  100
rph7  p7  ph7  100
rph8  p8  ph8  100
rph9  p9  ph9  100
rph10 p10 ph10 100
rph11 p11 ph11 100

* code 64 on every sampler
xs0   inpr vrefr ph0  0 0 0 0 0 0 0 vdd s0  sb0  vdd 0 rx_sampler
xs1   inpr vrefr ph1  0 0 0 0 0 0 0 vdd s1  sb1  vdd 0 rx_sampler
xs2   inpr vrefr ph2  0 0 0 0 0 0 0 vdd s2  sb2  vdd 0 rx_sampler
xs3   inpr vrefr ph3  0 0 0 0 0 0 0 vdd s3  sb3  vdd 0 rx_sampler
xs4   inpr vrefr ph4  0 0 0 0 0 0 0 vdd s4  sb4  vdd 0 rx_sampler
xs5   inpr vrefr ph5  0 0 0 0 0 0 0 vdd s5  sb5  vdd 0 rx_sampler
xs6   inpr vrefr ph6  0 0 0 0 0 0 0 vdd s6  sb6  vdd 0 rx_sampler
xs7   inpr vrefr ph7  0 0 0 0 0 0 0 vdd s7  sb7  vdd 0 rx_sampler
xs8   inpr vrefr ph8  0 0 0 0 0 0 0 vdd s8  sb8  vdd 0 rx_sampler
xs9   inpr vrefr ph9  0 0 0 0 0 0 0 vdd s9  sb9  vdd 0 rx_sampler
xs10  inpr vrefr ph10 0 0 0 0 0 0 0 vdd s10 sb10 vdd 0 rx_sampler
xs11  inpr vrefr ph11 0 0 0 0 0 0 0 vdd s11 sb11 vdd 0 rx_sampler
cs0   s0  0 5f
cs1   s1  0 5f
cs2   s2  0 5f
cs3   s3  0 5f
cs4   s4  0 5f
cs5   s5  0 5f
cs6   s6  0 5f
cs7   s7  0 5f
cs8   s8  0 5f
cs9   s9  0 5f
cs10  s10 0 5f
cs11  s11 0 5f
csb0  sb0  0 5f
csb1  sb1  0 5f
csb2  sb2  0 5f
csb3  sb3  0 5f
csb4  sb4  0 5f
csb5  sb5  0 5f
csb6  sb6  0 5f
csb7  sb7  0 5f
csb8  sb8  0 5f
csb9  sb9  0 5f
csb10 sb10 0 5f
csb11 sb11 0 5f

.control
set num_threads=1
let vd = @vsup[dc]
let vh = vd/2
tran 5p 36n

* The first clock edges draw charge from vref through the copy gates on
* gn and the divider that holds gn_in. The dip this leaves (1.8 mV at the
* typical corner) recovers over tens of ns. The window opens at 12 ns, and
* the dip before it is printed on its own. At the typical corner vref stays
* below mid-rail throughout, and its deviation within the window still
* falls from 1.3 mV in the first 3 ns to 0.4 mV in the last, so the figure
* holds the end of that recovery as well as the ripple of the pattern.
let startup = time lt 12n
let span = time ge 12n
let vref_startup_mv = 1000*vecmax(abs(v(vrefr) - vh)*startup)
let vref_ripple_mv = 1000*vecmax(abs(v(vrefr) - vh)*span)
let shift_area = integ((v(vrefr) - vh)*span)
let vref_mean_shift_mv = 1000*shift_area[length(shift_area) - 1]/(36n - 12n)
echo "vref_ripple_mv = $&vref_ripple_mv"
echo "vref_mean_shift_mv = $&vref_mean_shift_mv"
echo "vref_startup_mv = $&vref_startup_mv"
.endc

.end
