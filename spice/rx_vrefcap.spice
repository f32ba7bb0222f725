* ---------------------------------------------------------------------------
* rx_vrefcap.spice    MIM decoupling on the lane's vref
* ---------------------------------------------------------------------------

.subckt rx_vrefcap vref vss

* Top plate on vref, bottom plate on vss, so the met3 plate's own
* parasitic to substrate is shorted and adds nothing to vref.
* Each pad edge couples about 5 fC into vref through the twelve samplers,
* 2 mV on 2.3 pF and 4 mV from a rising to a falling edge, so the
* capacitor is sized for that coupling rather than for the kickback.
xcap     vref vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 m=10   $ 5.8 pF at the low corner

.ends rx_vrefcap
