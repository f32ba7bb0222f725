rx_sampler vref ripple deck, twelve phases with cal low
* ---------------------------------------------------------------------------
* rx_sampler_ripple.sp    vref ripple from twelve clocked samplers
* ---------------------------------------------------------------------------

vsup     vdd   0     {vdd}
vmid     mid   0     {vdd/2}

* PRBS7 (x^7 + x^6 + 1, register all ones), one full period of 127 bits at
* 2 Gb/s with 30 ps edges, bit k from 0.2 ns + k UI, repeated from t = 0
vprbs    prbs  0     pwl(
+ 0 {vdd} 0.200n {vdd} 0.230n 0 3.200n 0 3.230n {vdd} 3.700n {vdd}
+ 3.730n 0 6.200n 0 6.230n {vdd} 7.200n {vdd} 7.230n 0 9.200n 0
+ 9.230n {vdd} 9.700n {vdd} 9.730n 0 10.200n 0 10.230n {vdd} 10.700n {vdd}
+ 10.730n 0 12.200n 0 12.230n {vdd} 14.200n {vdd} 14.230n 0 15.200n 0
+ 15.230n {vdd} 15.700n {vdd} 15.730n 0 17.200n 0 17.230n {vdd} 17.700n {vdd}
+ 17.730n 0 18.200n 0 18.230n {vdd} 19.200n {vdd} 19.230n 0 20.200n 0
+ 20.230n {vdd} 21.700n {vdd} 21.730n 0 22.200n 0 22.230n {vdd} 22.700n {vdd}
+ 22.730n 0 23.200n 0 23.230n {vdd} 23.700n {vdd} 23.730n 0 24.700n 0
+ 24.730n {vdd} 27.200n {vdd} 27.230n 0 27.700n 0 27.730n {vdd} 28.200n {vdd}
+ 28.230n 0 30.200n 0 30.230n {vdd} 31.700n {vdd} 31.730n 0 33.200n 0
+ 33.230n {vdd} 33.700n {vdd} 33.730n 0 34.700n 0 34.730n {vdd} 35.200n {vdd}
+ 35.230n 0 36.200n 0 36.230n {vdd} 37.200n {vdd} 37.230n 0 37.700n 0
+ 37.730n {vdd} 38.700n {vdd} 38.730n 0 39.200n 0 39.230n {vdd} 39.700n {vdd}
+ 39.730n 0 40.200n 0 40.230n {vdd} 41.200n {vdd} 41.230n 0 41.700n 0
+ 41.730n {vdd} 43.700n {vdd} 43.730n 0 44.200n 0 44.230n {vdd} 45.200n {vdd}
+ 45.230n 0 46.700n 0 46.730n {vdd} 47.700n {vdd} 47.730n 0 48.200n 0
+ 48.230n {vdd} 48.700n {vdd} 48.730n 0 49.700n 0 49.730n {vdd} 50.200n {vdd}
+ 50.230n 0 50.700n 0 50.730n {vdd} 52.200n {vdd} 52.230n 0 52.700n 0
+ 52.730n {vdd} 54.200n {vdd} 54.230n 0 55.200n 0 55.230n {vdd} 56.200n {vdd}
+ 56.230n 0 57.200n 0 57.230n {vdd} 57.700n {vdd} 57.730n 0 58.200n 0
+ 58.230n {vdd} 58.700n {vdd} 58.730n 0 59.200n 0 59.230n {vdd} 59.700n {vdd}
+ 59.730n 0 60.200n 0 60.230n {vdd} 63.500n {vdd} ) r=0

* ---------------------------------------------------------------------------
* Ripple lane: twelve samplers on twelve phases, cal low, PRBS at the pad
* ---------------------------------------------------------------------------

rinr     prbs  inpr  51
rrefr    mid   vrefr 500
xcapr    vrefr 0     rx_vrefcap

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

* code 32 on every sampler
xs0   inpr vrefr ph0  0 0 0 0 0 0 vdd s0  sb0  vdd 0 rx_sampler
xs1   inpr vrefr ph1  0 0 0 0 0 0 vdd s1  sb1  vdd 0 rx_sampler
xs2   inpr vrefr ph2  0 0 0 0 0 0 vdd s2  sb2  vdd 0 rx_sampler
xs3   inpr vrefr ph3  0 0 0 0 0 0 vdd s3  sb3  vdd 0 rx_sampler
xs4   inpr vrefr ph4  0 0 0 0 0 0 vdd s4  sb4  vdd 0 rx_sampler
xs5   inpr vrefr ph5  0 0 0 0 0 0 vdd s5  sb5  vdd 0 rx_sampler
xs6   inpr vrefr ph6  0 0 0 0 0 0 vdd s6  sb6  vdd 0 rx_sampler
xs7   inpr vrefr ph7  0 0 0 0 0 0 vdd s7  sb7  vdd 0 rx_sampler
xs8   inpr vrefr ph8  0 0 0 0 0 0 vdd s8  sb8  vdd 0 rx_sampler
xs9   inpr vrefr ph9  0 0 0 0 0 0 vdd s9  sb9  vdd 0 rx_sampler
xs10  inpr vrefr ph10 0 0 0 0 0 0 vdd s10 sb10 vdd 0 rx_sampler
xs11  inpr vrefr ph11 0 0 0 0 0 0 vdd s11 sb11 vdd 0 rx_sampler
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
tran 5p 79.5n

* Window of one whole PRBS7 period from 16 ns. At the operating point every
* tail sits near gp less a threshold, up to 1.4 V with the pad high, while
* in 1 ns of precharge it only climbs back to 0.3 to 0.8 V. The first clock
* edges therefore draw about 60 fC from vref through the copy gates on gn,
* a start-up step of several millivolts that settles with 500 ohm and the
* vref capacitor (about 3 ns), so it is excluded and printed on its own.
* The legs' bias vb recovers from its own start-up through 220 kohm and
* 3 pF (about 0.7 us), which keeps vref near 1 mV low over the window.
let startup = time lt 16n
let span = time ge 16n
let vref_startup_mv = 1000*vecmax(abs(v(vrefr) - vh)*startup)
let vref_ripple_mv = 1000*vecmax(abs(v(vrefr) - vh)*span)
let shift_area = integ((v(vrefr) - vh)*span)
let vref_mean_shift_mv = 1000*shift_area[length(shift_area) - 1]/(79.5n - 16n)
echo "vref_ripple_mv = $&vref_ripple_mv"
echo "vref_mean_shift_mv = $&vref_mean_shift_mv"
echo "vref_startup_mv = $&vref_startup_mv"
.endc

.end
