* ---------------------------------------------------------------------------
* tx_driver_thevenin.spice    stand-in driver, one source behind one resistor
* ---------------------------------------------------------------------------

* Test fixture only. The input between 30 and 70 % of vdd is mapped onto
* the rails, smoothed by 10 ps and copied by an ideal source behind
* standin_rout ohm, so both edges see the same resistance, the inverter's
* own overshoot is cut off and the line never sees a step. standin_ckick
* couples an inverted copy of the input onto the pad ahead of the source,
* like the gate-drain charge of a real output stage.

.subckt tx_driver in pad vdd vss
Bmap raw  vss  V = v(vdd,vss) * min(max((v(in,vss) - 0.3*v(vdd,vss)) / (0.4*v(vdd,vss)), 0), 1)
Rsm  raw  soft 10k
Csm  soft vss 1f
Esrc src  vss  soft vss 1
Rout src  pad  {standin_rout}
Bkin kin  vss  V = v(vdd,vss) - v(raw,vss)
Ckk  kin  pad  {standin_ckick}
.ends tx_driver
