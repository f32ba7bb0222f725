tx_driver block bench
* ---------------------------------------------------------------------------
* tx_driver.sp    output resistance, edges, delay and energy
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and stimulus
* ---------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vdde  vdde  0 {vdd}
Vmid  mid   0 {vdd/2}

* data source behind 1 kohm and a kit inverter
Vstim stim  0 PULSE({vdd} 0 0.5n 40p 40p 0.96n 2n)
Rstim stim  sg 1k
Xsp1  src1 sg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsn1  src1 sg 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp2  in2  sg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsn2  in2  sg 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vin1  src1 in1 0

* ---------------------------------------------------------------------------
* Edge and delay
* ---------------------------------------------------------------------------

* The 50 ohm resistor stands for the line until its reflection returns. It is
* returned to mid-rail so that rise and fall see the same swing.
X1    in1 pad1 vdd 0 tx_driver
Cpad1 pad1 0 200f
Rt1   pad1 mid 50

* ---------------------------------------------------------------------------
* Energy into an open 8 mm line with 200 fF at each end
* ---------------------------------------------------------------------------

X2    in2 pad2 vdde 0 tx_driver
Vam2  pad2 near 0
Cpad2 near 0 200f
T2    near 0 far 0 z0=50 td=55p
Cfar2 far 0 200f

* ---------------------------------------------------------------------------
* Output resistance with the pad held at mid-rail
* ---------------------------------------------------------------------------

Rhi   vdd hin 1k
Rlo   lin 0 1k
X3    hin pad3 vdd 0 tx_driver
Vh3   pad3 mid 0
X4    lin pad4 vdd 0 tx_driver
Vh4   pad4 mid 0

.tran 1p 6n

.control
set num_threads=1
run

* levels
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran vlo find v(pad1) at=2.5n
meas tran vhi find v(pad1) at=3.5n
let v20r = vlo + 0.2*(vhi-vlo)
let v80r = vlo + 0.8*(vhi-vlo)

* output resistance
meas tran ipu find i(vh3) at=1n
meas tran ipd find i(vh4) at=1n
let rout_pu_ohm = half/abs(ipu)
let rout_pd_ohm = half/abs(ipd)

* series resistor of each side, from the held instances
meas tran vdp3 find v(x3.dp) at=1n
meas tran vdn4 find v(x4.dn) at=1n
let rser_pu = (vdp3 - half)/abs(ipu)
let rser_pd = (half - vdn4)/abs(ipd)

* pad edges
meas tran trise trig v(pad1) val=$&v20r rise=2 targ v(pad1) val=$&v80r rise=2
meas tran tfall trig v(pad1) val=$&v80r fall=2 targ v(pad1) val=$&v20r fall=2
let rise_ps = trise*1e12
let fall_ps = tfall*1e12

* delay, in to pad
meas tran dr trig v(in1) val=$&half rise=2 targ v(pad1) val=$&half rise=2
meas tran df trig v(in1) val=$&half fall=2 targ v(pad1) val=$&half fall=2
let delay_rise_ps = dr*1e12
let delay_fall_ps = df*1e12

* energy over one cycle into the line
meas tran qsup integ i(vdde) from=2.5n to=4.5n
meas tran qpad integ i(vam2) from=2.5n to=3.5n
let energy_total_pj = -qsup*vsup*1e12/2
let energy_own_pj = (-qsup - qpad)*vsup*1e12/2
let energy_load_pj = qpad*vsup*1e12/2

* crowbar, the current common to both series resistors
let ipath = (v(x1.dp) - v(pad1))/rser_pu
let npath = (v(pad1) - v(x1.dn))/rser_pd
let both = (ipath + npath - abs(ipath - npath))/2
let crowbar = (both + abs(both))/2
meas tran qcrow integ crowbar from=2.5n to=4.5n
meas tran icrow max crowbar from=2.5n to=4.5n
let crowbar_pj = qcrow*vsup*1e12/2
let crowbar_ma = icrow*1e3

* input capacitance from the charge of one rising edge
meas tran qin integ i(vin1) from=2.4n to=3.4n
let cin_ff = qin/vsup*1e15

* worse side is the one further from 50 ohm
let rout_ohm = rout_pu_ohm
if abs(rout_pd_ohm - 50) > abs(rout_pu_ohm - 50)
  let rout_ohm = rout_pd_ohm
end
let edge_ps = max(rise_ps, fall_ps)
let delay_ps = max(delay_rise_ps, delay_fall_ps)
print rout_ohm rout_pu_ohm rout_pd_ohm
print edge_ps rise_ps fall_ps
print delay_ps delay_rise_ps delay_fall_ps
print energy_own_pj energy_total_pj energy_load_pj
print crowbar_pj crowbar_ma
print cin_ff
.endc

.end
