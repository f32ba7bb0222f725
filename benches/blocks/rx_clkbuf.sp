rx_clkbuf block deck
* ---------------------------------------------------------------------------
* rx_clkbuf.sp    phase buffer delay, edges and load spread
* ---------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vdd18 vdd18 0 {vdd}
Vsmp  vsmp  0 {vdd}
Vss   vss   0 0

* ---------------------------------------------------------------------------
* DLL phases, 500 MHz through 100 ohm
* ---------------------------------------------------------------------------
* The 80 ps ramp gives about 50 ps 20-80 %, like the rx_clkrx output. The
* slow copy doubles it to show the input edge sensitivity.
Vfast fast 0 PULSE(0 {vdd} 0.3n 80p  80p  0.92n 2n)
Vslow slow 0 PULSE(0 {vdd} 0.3n 160p 160p 0.84n 2n)

Rs12 fast in12 100
Rs18 fast in18 100
Rs15 slow in15 100

* ---------------------------------------------------------------------------
* Sampler bias, as in the lane
* ---------------------------------------------------------------------------

* vref comes from mid-rail through 500 ohm onto the lane's vref capacitor.
* The pad toggles every clock cycle in mid precharge through 51 ohm, so the
* samplers decide both ways and the measured edge sees a low decision.
Vmid  mid   0 {vdd/2}
Rref  mid   vref 500
Xvref vref  0 rx_vrefcap
Vpad  pads  0 PULSE({0.1*vdd} {0.9*vdd} 1.8n 100p 100p 1.9n 4n)
Rpad  pads  pad 51

* ---------------------------------------------------------------------------
* buffers and sampler loads
* ---------------------------------------------------------------------------

* Every buffer drives one sampler at the mid trim code. The 12 and 18 copies
* differ by 6 fF of wire, which covers the demultiplexer's clock input on
* ph3 and ph9 and a longer route. Rise and fall are read on the 18 copy.
X12 in12 out12 vdd vss rx_clkbuf
X18 in18 out18 vdd18 vss rx_clkbuf
X15 in15 out15 vdd vss rx_clkbuf

Xs12 pad vref out12 vss vss vss vss vss vss vss vsmp q12 qb12 vsmp vss rx_sampler
Xs18 pad vref out18 vss vss vss vss vss vss vss vsmp q18 qb18 vsmp vss rx_sampler
Xs15 pad vref out15 vss vss vss vss vss vss vss vsmp q15 qb15 vsmp vss rx_sampler

Cw12  out12 0 5f
Cw18  out18 0 11f
Cw15  out15 0 5f

* demux input and its copy on q, wire and copy on qb
Cq12  q12   0 5f
Cqb12 qb12  0 2f
Cq18  q18   0 5f
Cqb18 qb18  0 2f
Cq15  q15   0 5f
Cqb15 qb15  0 2f

* ---------------------------------------------------------------------------
* input capacitance, charge over one full rising edge
* ---------------------------------------------------------------------------
Vcin cinsrc 0 PULSE(0 {vdd} 0.3n 80p 80p 0.92n 2n)
Rcin cinsrc cin 10
Vqin cin cinpin 0
Xcin cinpin cinout vdd vss rx_clkbuf
Xscin pad vref cinout vss vss vss vss vss vss vss vsmp qcin qbcin vsmp vss rx_sampler
Cwcin cinout 0 5f
Cqcin qcin   0 5f
Cqbcin qbcin 0 2f

.tran 1p 6.5n

.control
set num_threads=1
run

* thresholds
meas tran vsup find v(vdd) at=1n
let half = vsup/2
let v20  = 0.2*vsup
let v80  = 0.8*vsup

* delays, third cycle
meas tran tr12 trig v(in12) val=$&half rise=3 targ v(out12) val=$&half rise=3
meas tran tr18 trig v(in18) val=$&half rise=3 targ v(out18) val=$&half rise=3
meas tran tf18 trig v(in18) val=$&half fall=3 targ v(out18) val=$&half fall=3
meas tran tr15 trig v(in15) val=$&half rise=3 targ v(out15) val=$&half rise=3

* edges at the heavier load
meas tran edge_rise trig v(out18) val=$&v20 rise=3 targ v(out18) val=$&v80 rise=3
meas tran edge_fall trig v(out18) val=$&v80 fall=3 targ v(out18) val=$&v20 fall=3
meas tran edge_in   trig v(in12)  val=$&v20 rise=3 targ v(in12)  val=$&v80 rise=3

* input charge and supply energy per cycle
meas tran qin integ i(Vqin) from=4.2n to=5.2n
meas tran qsup integ i(Vdd18) from=4.2n to=6.2n

let clkbuf_delay_ps         = tr18*1e12
let clkbuf_delay_fall_ps    = tf18*1e12
let clkbuf_rise_ps          = edge_rise*1e12
let clkbuf_fall_ps          = edge_fall*1e12
let clkbuf_input_edge_ps    = edge_in*1e12
let clkbuf_phase_error_ps   = abs(tr18-tr12)*1e12
let clkbuf_load_slope_ps_ff = (tr18-tr12)*1e12/6
let clkbuf_edge_slope_ps    = (tr15-tr12)*1e12
let clkbuf_cin_ff           = qin*1e15/vsup
let clkbuf_energy_fj        = -qsup*vsup*1e15
print clkbuf_delay_ps clkbuf_delay_fall_ps clkbuf_rise_ps clkbuf_fall_ps
print clkbuf_input_edge_ps clkbuf_phase_error_ps clkbuf_load_slope_ps_ff
print clkbuf_edge_slope_ps clkbuf_cin_ff clkbuf_energy_fj
.endc

.end
