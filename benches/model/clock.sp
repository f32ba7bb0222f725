model clock deck: forwarded-clock receiver and phase buffer delays
* ---------------------------------------------------------------------------
* clock.sp    RX clock path from the pad to the sampler clocks
* ---------------------------------------------------------------------------

* corner and cells, the pad edge and the sampler load, written by the model
* bench
.include model_setup.spice
.include clock_loads.spice

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------

Vdd    vdd   0 {vdd}
Vmid   mid   0 {vdd/2}
Rref   mid   vref 500
Xcap   vref  0 rx_vrefcap
Vlow   low   0 0

* ---------------------------------------------------------------------------
* Forwarded clock at the pad, with the channel's edge
* ---------------------------------------------------------------------------

Vpad   pads  0 PULSE(0 {vdd} 0.5n {pad_edge} {pad_edge} {1n-pad_edge} 2n)
Vqpad  pads  padm 0
Rpad   padm  pad 10
Xclkrx pad   ckrx vdd 0 rx_clkrx
Cwpad  pad   0 10f

* ---------------------------------------------------------------------------
* Bench DLL tap zero, as in the lane deck
* ---------------------------------------------------------------------------

Cdll   ckrx  0 20f
Edll   dllsrc 0 ckrx 0 2
Rsrc   dllsrc dll 50
Rterm  dll   0 50

* One phase and its sampler. The demux clock inputs on phases 3 and 9 add
* about 0.6 ps, which the model leaves out.
Rph    dll   ph   100
Xbuf   ph    pck  vdd 0 rx_clkbuf

.control
set num_threads=1
tran 2p 3.5n
let vh = @vmid[dc]
meas tran tpad when v(pad)=$&vh rise=2
meas tran tckrx when v(ckrx)=$&vh rise=2
meas tran tph when v(ph)=$&vh rise=2
meas tran tpck when v(pck)=$&vh rise=2
meas tran qpad integ i(vqpad) from=2.45n to=3.2n
let clkrx_delay_ps = (tckrx - tpad)*1e12
let phase_delay_ps = (tph - tpad)*1e12
let clkbuf_delay_ps = (tpck - tph)*1e12
let clkrx_cin_ff = abs(qpad)/(2*vh)*1e15
echo "clkrx_delay_ps = $&clkrx_delay_ps"
echo "phase_delay_ps = $&phase_delay_ps"
echo "clkbuf_delay_ps = $&clkbuf_delay_ps"
echo "clkrx_cin_ff = $&clkrx_cin_ff"
echo "clock_deck_done = 1"
.endc

.end
