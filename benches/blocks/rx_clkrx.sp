rx_clkrx block deck
* ---------------------------------------------------------------------------
* rx_clkrx.sp    clock receiver duty cycle, delay and edge
* ---------------------------------------------------------------------------

.param swing = 1.2

Vdd  vdd  0 {vdd}
Vddf vddf 0 {vdd}
Vss  vss  0 0

* ---------------------------------------------------------------------------
* forwarded clock at the far pad
* ---------------------------------------------------------------------------
* A 250 ps ramp through 50 ohm into the 400 fF pad and trace end gives
* about 150 ps 20-80 % with rounded corners. The second pad sees a 1.2 V
* swing centred at vdd/2 for margin.
Vfull fullsrc 0 PULSE(0 {vdd} 0.3n 250p 250p 0.75n 2n)
Rfull fullsrc padf 50
Cfull padf 0 400f

Vsmall smallsrc 0 PULSE({vdd/2-swing/2} {vdd/2+swing/2} 0.3n 250p 250p 0.75n 2n)
Rsmall smallsrc pads 50
Csmall pads 0 400f

* ---------------------------------------------------------------------------
* receivers into the DLL input
* ---------------------------------------------------------------------------
Xfull  padf outf vddf vss rx_clkrx
Xsmall pads outs vdd vss rx_clkrx
Cdllf outf 0 20f
Cdlls outs 0 20f

* ---------------------------------------------------------------------------
* input capacitance, charge over one full rising edge
* ---------------------------------------------------------------------------
Vcin cinsrc 0 PULSE(0 {vdd} 0.3n 80p 80p 0.92n 2n)
Rcin cinsrc cin 10
Vqin cin cinpin 0
Xcin cinpin cinout vdd vss rx_clkrx
Ccin cinout 0 20f

.tran 1p 8.5n

.control
set num_threads=1
run

* thresholds
meas tran vsup find v(vdd) at=1n
let half = vsup/2
let v20  = 0.2*vsup
let v80  = 0.8*vsup

* crossings, third and fourth cycles
meas tran padf_up  when v(padf)=$&half rise=3
meas tran padf_dn  when v(padf)=$&half fall=3
meas tran outf_up  when v(outf)=$&half rise=3
meas tran outf_dn  when v(outf)=$&half fall=3
meas tran outf_up4 when v(outf)=$&half rise=4
meas tran pads_up  when v(pads)=$&half rise=3
meas tran outs_up  when v(outs)=$&half rise=3
meas tran outs_dn  when v(outs)=$&half fall=3
meas tran outs_up4 when v(outs)=$&half rise=4

* edges
meas tran pad_edge trig v(padf) val=$&v20 rise=3 targ v(padf) val=$&v80 rise=3
meas tran out_rise trig v(outf) val=$&v20 rise=3 targ v(outf) val=$&v80 rise=3
meas tran out_fall trig v(outf) val=$&v80 fall=3 targ v(outf) val=$&v20 fall=3

* input charge and supply energy per cycle
meas tran qin integ i(Vqin) from=4.2n to=5.2n
meas tran qsup integ i(Vddf) from=4.2n to=6.2n

let clkrx_period_ps      = (outf_up4-outf_up)*1e12
let clkrx_pad_duty_pct   = (padf_dn-padf_up)/(outf_up4-outf_up)*100
let clkrx_duty_pct       = (outf_dn-outf_up)/(outf_up4-outf_up)*100
let clkrx_duty_small_pct = (outs_dn-outs_up)/(outs_up4-outs_up)*100
let clkrx_delay_ps       = (outf_up-padf_up)*1e12
let clkrx_delay_fall_ps  = (outf_dn-padf_dn)*1e12
let clkrx_delay_small_ps = (outs_up-pads_up)*1e12
let clkrx_pad_edge_ps    = pad_edge*1e12
let clkrx_rise_ps        = out_rise*1e12
let clkrx_fall_ps        = out_fall*1e12
let clkrx_cin_ff         = qin*1e15/vsup
let clkrx_energy_fj      = -qsup*vsup*1e15
print clkrx_period_ps clkrx_pad_duty_pct clkrx_duty_pct clkrx_duty_small_pct
print clkrx_delay_ps clkrx_delay_fall_ps clkrx_delay_small_ps
print clkrx_pad_edge_ps clkrx_rise_ps clkrx_fall_ps clkrx_cin_ff clkrx_energy_fj
.endc

.end
