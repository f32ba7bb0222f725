rx_clkbuf block deck
* ---------------------------------------------------------------------------
* rx_clkbuf.sp    phase buffer delay, edges and load spread
* ---------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vdd18 vdd18 0 {vdd}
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
Rs25 fast in25 100
Rs15 slow in15 100

* ---------------------------------------------------------------------------
* buffers and sampler loads
* ---------------------------------------------------------------------------
X12 in12 out12 vdd vss rx_clkbuf
X18 in18 out18 vdd18 vss rx_clkbuf
X25 in25 out25 vdd vss rx_clkbuf
X15 in15 out15 vdd vss rx_clkbuf
Cl12 out12 0 12f
Cl18 out18 0 18f
Cl25 out25 0 25f
Cl15 out15 0 15f

* ---------------------------------------------------------------------------
* input capacitance, charge over one full rising edge
* ---------------------------------------------------------------------------
Vcin cinsrc 0 PULSE(0 {vdd} 0.3n 80p 80p 0.92n 2n)
Rcin cinsrc cin 10
Vqin cin cinpin 0
Xcin cinpin cinout vdd vss rx_clkbuf
Clcin cinout 0 15f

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
meas tran tr25 trig v(in25) val=$&half rise=3 targ v(out25) val=$&half rise=3
meas tran tf25 trig v(in25) val=$&half fall=3 targ v(out25) val=$&half fall=3
meas tran tr15 trig v(in15) val=$&half rise=3 targ v(out15) val=$&half rise=3

* edges at the 25 fF load
meas tran edge_rise trig v(out25) val=$&v20 rise=3 targ v(out25) val=$&v80 rise=3
meas tran edge_fall trig v(out25) val=$&v80 fall=3 targ v(out25) val=$&v20 fall=3
meas tran edge_in   trig v(in12)  val=$&v20 rise=3 targ v(in12)  val=$&v80 rise=3

* input charge and supply energy per cycle
meas tran qin integ i(Vqin) from=4.2n to=5.2n
meas tran qsup integ i(Vdd18) from=4.2n to=6.2n

let clkbuf_delay_ps         = tr18*1e12
let clkbuf_delay_fall_ps    = tf25*1e12
let clkbuf_rise_ps          = edge_rise*1e12
let clkbuf_fall_ps          = edge_fall*1e12
let clkbuf_input_edge_ps    = edge_in*1e12
let clkbuf_phase_error_ps   = abs(tr18-tr12)*1e12
let clkbuf_load_slope_ps_ff = (tr25-tr12)*1e12/13
let clkbuf_edge_slope_ps    = (tr15-tr12)*1e12
let clkbuf_cin_ff           = qin*1e15/vsup
let clkbuf_energy_fj        = -qsup*vsup*1e15
print clkbuf_delay_ps clkbuf_delay_fall_ps clkbuf_rise_ps clkbuf_fall_ps
print clkbuf_input_edge_ps clkbuf_phase_error_ps clkbuf_load_slope_ps_ff
print clkbuf_edge_slope_ps clkbuf_cin_ff clkbuf_energy_fj
.endc

.end
