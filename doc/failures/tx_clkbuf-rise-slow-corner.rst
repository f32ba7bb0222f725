tx_clkbuf rise edge over 60 ps at the slow corner
=================================================

The first cut of the clock buffer (p2/n1 then p8/n4, widths in um) gave a
20-80 % rise edge of 66 ps at ss_125C_1v71 in the tx_clkbuf block bench,
into 30 fF of clock gates and 10 fF of wire, against the 60 ps target.

The output PMOS was too small for the 40 fF load at the slow corner. It
was widened to 12 um with a 5 um NMOS. The larger output stage then made
the mid node fall slowly through the 1.5 um NMOS of the first stage,
which gave 18 ps of duty-cycle distortion at the typical corner. The first
stage PMOS was widened to 4 um to balance the two paths. The bench now
reads a 49 ps rise at ss_125C_1v71 and at most 5 ps of duty-cycle
distortion.
