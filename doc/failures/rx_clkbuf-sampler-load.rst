rx_clkbuf: rise too slow into a real sampler
============================================

The rx_clkbuf deck loaded each phase buffer with fixed capacitors of 12 to
25 fF, while the sampler with its 6-bit trim and 38 um tail presents about
59 fF of clock input. With one real sampler at the mid code and 11 fF of
wire on each buffer, the deck gave a 20-80 % rise of 50.2 ps at
ss_125C_1v71 against the 50 ps row (42.4 ps at tt_025C_1v80).

The deck now loads every buffer with the product sampler, biased as in the
lane, and the output pull-up went from 18 to 22 um. The rise is 36.9, 44.8
and 31.7 ps at the three corners, and 45.3 ps at the worst crossed corner
(sf, -40 C, 1.71 V, without mismatch seeds).
