* ---------------------------------------------------------------------------
* rx_vrefcap.spice    MIM decoupling on the lane's vref
* ---------------------------------------------------------------------------

.subckt rx_vrefcap vref vss

* Top plate on vref, bottom plate on vss, so the met3 plate's own
* parasitic to substrate is shorted and adds nothing to vref.
* Every pad edge moves vref by about 2 mV per 2.3 pF through the twelve
* samplers, which alone exceeds the 3 mV peak-to-peak budget, so the
* capacitor is sized for that coupling and not for the kickback.
xcap     vref vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 m=10   $ 5.8 pF at the low corner
.ends rx_vrefcap
