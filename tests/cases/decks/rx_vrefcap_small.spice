* ---------------------------------------------------------------------------
* rx_vrefcap_small.spice    stand-in vref capacitor of 10 fF
* ---------------------------------------------------------------------------

* Test fixture only. With 500 ohm the node settles in a few picoseconds,
* so vref reaches its divider value within every bit.

.subckt rx_vrefcap vref vss

Cref     vref vss   10f

.ends rx_vrefcap
