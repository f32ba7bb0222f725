rx_sampler: single-device trim legs tracked the input pair poorly
=================================================================

Trim legs of one 0.42 um wide nfet gated by vref gave, at code steps
around the mid code, about 3.5 mV per step at ss_125C_1v71 and 7 mV at
tt_025C_1v80 and ff_n40C_1v89. Longer legs (0.42/0.5, 0.42/1.0) made the
step smaller but kept the spread. A DC comparison showed that the 0.42 um
device changes its strength against the 8/0.15 input pair by about 25 %
over the corners, while devices of 0.64 um and wider at 0.15 um length
stay within about 6 %.

Each leg became a stack of a 0.64/0.15 and a 1.28/0.15 device, both gated
by vref, which brought the legs into line with the input pair. The step
still grows from ss to tt by about 1.6 times, because it follows the input
pair's own current over transconductance, which is lowest at ss.
