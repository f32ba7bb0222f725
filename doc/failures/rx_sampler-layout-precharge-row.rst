rx_sampler layout: 1.5 um precharge pfets in the 1 um latch row
===============================================================

When the x and o precharge devices went from 1 to 1.5 um, ``make layout``
still built, but DRC reported licon, li and npc errors near y = 40 um and
LVS found clk shorted to vdd. The precharge pfets were centred on the
latch row, whose height followed the 2 um latch pfets split in two 1 um
fingers, so the wider devices' gate contacts ran into the n-ring and the
clk bar. A first guess blamed the series gate's pfet, which had been
widened at the same time.

Every pfet of that row now sits on the row's lower edge, and the row top
and the clk bar follow the tallest device. DRC and LVS pass with 65 devices
and 15 ports.
