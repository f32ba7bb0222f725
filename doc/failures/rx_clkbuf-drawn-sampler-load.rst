rx_clkbuf: rise past 50 ps into the drawn sampler
=================================================

With the drawn sampler as its load, the rx_clkbuf deck first stopped with
"Too few parameters for subcircuit", because its four sampler instances
still drove six trim ports. With seven ports it read a 54.2 ps rise at
ss_125C_1v71 against 50 ps: the drawn sampler's clock input is about 60 fF
of gates and 14 fF of its own wiring. The output stage went from n8/p22 to
n10/p28, and the rise reads 49.6 ps there (signoff sim of bench rx_clkbuf
without mismatch samples, commit 783da9b), the buffer's thinnest margin.
