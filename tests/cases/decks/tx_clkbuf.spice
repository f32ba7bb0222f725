* ---------------------------------------------------------------------------
* tx_clkbuf.spice    stand-in buffer with a set switching threshold
* ---------------------------------------------------------------------------

* Test fixture only. The output follows in across standin_vth, so on a
* linear input ramp the duty-cycle error is known. The input carries only
* standin_cin, and the 100 ohm output gives the same few ps of load delay
* on both edges.

.subckt tx_clkbuf in out vdd vss

Cin  in  vss {standin_cin}

Bdrv drv vss V = 0.5*v(vdd,vss)*(1 + tanh((v(in,vss) - standin_vth)/0.005))
Rout drv out 100

.ends tx_clkbuf
