Lane: channel instantiated without its pads
===========================================

The lane deck instantiated the bare coupled trace (toulane_channel3 and
toulane_channel1), so neither end of the data or clock lane carried the
200 fF of pad and ESD capacitance that the specification gives. The lane's
eye, energy and pad overshoot were therefore measured on a lighter load
than the product sees, while the channel deck and the model used the padded
network. The mismatch showed as a difference between the lane's pad ringing
and the channel deck's pulse response.

The two Xchan lines now use toulane_channel3_pads and toulane_channel1_pads.
The eye height at the sampler input was 1794/1659/1877 mV (tt/ss/ff,
schematic) in the 400-UI runs before the change and 1753/1623/1812 mV in
the 280-UI runs after it, which also carried the sampler's 6-bit trim, so
the pads' own share of that drop was not measured separately. The receive
pad's peak and trough became figures of their own (rows pad_peak and
pad_trough).
