model sampler small-signal deck: input load, gate transfer and gate noise
* ---------------------------------------------------------------------------
* sampler_ac.sp    sampler input load, gate pole and noise
* ---------------------------------------------------------------------------

* corner and cells, then the sampler instance, written by the model bench
.include model_setup.spice
.include sampler_small.spice

* ---------------------------------------------------------------------------
* Reference, input and clock level
* ---------------------------------------------------------------------------

* The clock is a level here. Low, the gate side of the series gate shows the
* pole that filters the data before an edge.
Vsup2  vdd   0 {vdd}
Vmid2  mid2  0 {vdd/2}
Rref2  mid2  vref2 500
Xcap2  vref2 0 rx_vrefcap
Vac    inx2  vref2 dc 0 ac 1
Rin2   inx2  inp2 51
Vclk2  ck2   0 0
Cq2    q2    0 5f
Cqb2   qb2   0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vd = @vmid2[dc]*2

* ---------------------------------------------------------------------------
* Input admittance and gate transfer
* ---------------------------------------------------------------------------

ac dec 10 10meg 100g
let yin_re = real(-vac#branch)
let yin_im = imag(-vac#branch)
let gate_re = real(v(xsmall.gp)/v(inp2))
let gate_im = imag(v(xsmall.gp)/v(inp2))
wrdata sampler_ac_low.txt yin_re yin_im gate_re gate_im
alter vclk2 dc = $&vd
ac dec 10 10meg 100g
let yin_re = real(-vac#branch)
let yin_im = imag(-vac#branch)
let gate_re = real(v(xsmall.gp)/v(inp2))
let gate_im = imag(v(xsmall.gp)/v(inp2))
wrdata sampler_ac_high.txt yin_re yin_im gate_re gate_im

* ---------------------------------------------------------------------------
* Noise at the comparator's gates
* ---------------------------------------------------------------------------

* Clock low, so the gates carry the noise of the series gates, the vref
* network and the source up to the instant of decision. A DC operating
* point with the clock high sits at the end of the decision, with the input
* pair in triode, and would refer the latch's noise to the input through
* almost no gain.
alter vclk2 dc = 0
noise v(xsmall.gp, xsmall.gn) vac dec 20 1meg 100g
setplot previous
wrdata sampler_noise.txt onoise_spectrum
setplot const

echo "sampler_small_done = 1"
.endc

.end
