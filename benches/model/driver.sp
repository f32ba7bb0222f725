model driver deck: output admittance and pad edges
* ---------------------------------------------------------------------------
* driver.sp    TX driver source impedance and edge for the model
* ---------------------------------------------------------------------------

* corner and cells, written by the model bench
.include model_setup.spice

* ---------------------------------------------------------------------------
* Supplies and stimulus
* ---------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vmid  mid   0 {vdd/2}

* data source behind 1 kohm and a kit inverter, as the serialiser drives it
Vstim stim  0 PULSE({vdd} 0 0.5n 40p 40p 0.96n 2n)
Rstim stim  sg 1k
Xsp1  in1 sg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsn1  in1 sg 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Edge into 50 ohm to mid-rail and one pad
* ---------------------------------------------------------------------------

X1    in1 pad1 vdd 0 tx_driver
Cpad1 pad1 0 200f
Rt1   pad1 mid 50

* ---------------------------------------------------------------------------
* Output admittance, pad held at mid-rail
* ---------------------------------------------------------------------------

Rhi   vdd hin 1k
Rlo   lin 0 1k
X3    hin pad3 vdd 0 tx_driver
Vh3   pad3 mid dc 0 ac 1
X4    lin pad4 vdd 0 tx_driver
Vh4   pad4 mid dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output admittance, pull-up and pull-down
ac dec 10 10meg 100g
let ypu_re = real(-vh3#branch)
let ypu_im = imag(-vh3#branch)
let ypd_re = real(-vh4#branch)
let ypd_im = imag(-vh4#branch)
wrdata driver_ac.txt ypu_re ypu_im ypd_re ypd_im

* pad edges
tran 1p 4.5n
meas tran vlo find v(pad1) at=2.5n
meas tran vhi find v(pad1) at=3.5n
let v20 = vlo + 0.2*(vhi - vlo)
let v80 = vlo + 0.8*(vhi - vlo)
meas tran trise trig v(pad1) val=$&v20 rise=2 targ v(pad1) val=$&v80 rise=2
meas tran tfall trig v(pad1) val=$&v80 fall=2 targ v(pad1) val=$&v20 fall=2
let driver_pad_rise_ps = trise*1e12
let driver_pad_fall_ps = tfall*1e12
echo "driver_pad_rise_ps = $&driver_pad_rise_ps"
echo "driver_pad_fall_ps = $&driver_pad_fall_ps"
echo "driver_deck_done = 1"
.endc

.end
