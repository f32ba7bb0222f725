tx_clkbuf block bench
* ---------------------------------------------------------------------------
* tx_clkbuf.sp    delay, edges and duty cycle of one TX phase
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and stimulus
* ---------------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vbuf  vbuf 0 {vdd}

* 500 MHz phase with 50 ps edges behind 1 kohm
Vclk  clk  0 PULSE(0 {vdd} 0.5n 50p 50p 0.95n 2n)
Rclk  clk  ckin 1k
Vin   ckin in 0

X1    in out vbuf 0 tx_clkbuf

* ---------------------------------------------------------------------------
* Load: one lane of tx_ser2 and tx_mux4 clock inputs
* ---------------------------------------------------------------------------

* four kit inverters stand for the 30 fF of clock gates, plus the wire along the lane
Vam   out  ld 0
XLp1  lo1 ld vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLn1  lo1 ld 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLp2  lo2 ld vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLn2  lo2 ld 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLp3  lo3 ld vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLn3  lo3 ld 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLp4  lo4 ld vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLn4  lo4 ld 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwclk ld   0 10f

.tran 1p 6n

.control
set num_threads=1
run

meas tran vsup find v(vdd) at=0.2n
let half = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup

* delay
meas tran dr trig v(in) val=$&half rise=2 targ v(out) val=$&half rise=2
meas tran df trig v(in) val=$&half fall=2 targ v(out) val=$&half fall=2
let delay_rise_ps = dr*1e12
let delay_fall_ps = df*1e12

* edges at the load
meas tran trise trig v(out) val=$&v20 rise=2 targ v(out) val=$&v80 rise=2
meas tran tfall trig v(out) val=$&v80 fall=2 targ v(out) val=$&v20 fall=2
let rise_ps = trise*1e12
let fall_ps = tfall*1e12

* duty cycle, high time at mid-rail against the input
meas tran hin trig v(in) val=$&half rise=2 targ v(in) val=$&half fall=2
meas tran hout trig v(out) val=$&half rise=2 targ v(out) val=$&half fall=2
meas tran period trig v(out) val=$&half rise=2 targ v(out) val=$&half rise=3
let dcd_ps = abs(hout - hin)*1e12
let duty_pct = 100*hout/period

* energy per cycle, the buffer alone and the load charge
meas tran qbuf integ i(vbuf) from=2.4n to=4.4n
meas tran qload integ i(vam) from=2.4n to=3.4n
let energy_pj = -qbuf*vsup*1e12
let energy_own_pj = (-qbuf - qload)*vsup*1e12
let cload_ff = qload/vsup*1e15

* input capacitance from the charge of one rising edge
meas tran qin integ i(vin) from=2.4n to=3.4n
let cin_ff = qin/vsup*1e15

let delay_ps = max(delay_rise_ps, delay_fall_ps)
let edge_ps = max(rise_ps, fall_ps)
print delay_ps delay_rise_ps delay_fall_ps
print edge_ps rise_ps fall_ps
print dcd_ps duty_pct
print energy_pj energy_own_pj cload_ff
print cin_ff
.endc

.end
