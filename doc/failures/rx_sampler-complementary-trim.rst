rx_sampler: complementary trim legs bent the code curve
=======================================================

To keep the total leg current constant, the fixed copy of the trim legs on
x2 was replaced by legs switched by the inverted code, with the unit halved
to a 0.64/0.15 over 0.64/0.15 stack. The rx_sampler block deck at
ss_125C_1v71 then gave a range of only 30.0 mV on the code 0 side and steps
that grew from 1.7 mV at code 0 to 3.8 mV at code 31, with 0.9 mV between
codes 15 and 16.

The threshold at the far codes moves the input common mode by half the
offset, and the input pair's current moves with it while the leg current
does not. With the total leg current fixed nothing offsets this, whereas
legs on x1 alone add current as the code rises and partly cancel it.

The inverted-code legs were dropped again. The legs on x1 follow the code
and the copy on x2 stays fixed at code 16.
