tx_clkbuf duty-cycle distortion over 10 ps at sf, -40 C and 1.71 V
==================================================================

The tx_clkbuf block bench was run outside CI at crossed corners through
``benches/corners/crossed.toml``. At sf_n40C_1v71_rc_high the change of
high time from input to output was 11.4 ps against the 10 ps of row
clkbuf_dcd. It was 8.4 ps at ss_n40C_1v71 and 5.0 ps at ss_125C_1v71,
with the opposite sign at the hot corner.

The buffer was a p4/n1.5 input stage into a p12/n5 output stage (widths in
um). The input stage was small for the output gates on mid, so mid moved
much more slowly than the input. Process skew and temperature shift the
switching threshold of both stages the same way, and each shift turns into
a timing error in proportion to the slope of that stage's input. With the
slow mid the output stage's share was not cancelled by the input stage.

The input stage was widened to p7/n2.6, so that mid moves about as fast
as the input, and the output NMOS to 5.25 um to centre what remains.
Over the three CI corners and nine crossed corners the bench now reads at
most 4.9 ps (sf_n40C_1v71_rc_high) and 4.3 ps at ss_125C_1v71. At the
typical corner the input capacitance rose from 6.8 fF to 11.8 fF, the delay
fell from 91 ps to 73 ps and the buffer's own energy rose from 0.135 pJ to
0.148 pJ per cycle.
