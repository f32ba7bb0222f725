rx_clkbuf phase error near 8 ps under mismatch at the slow corner
=================================================================

The first cut of the phase buffer (n2/p4.5 then n6/p13.5, widths in um)
met the 10 ps phase error row without mismatch, with 3.8 ps between the
12 fF and 18 fF loads at ss_125C_1v71. The 30-seed mismatch run of the
rx_clkbuf block bench at that corner gave up to 7.8 ps, with a delay sigma
of 1.06 ps per instance, which left little margin on the row.

The small input stage set most of the random delay. Both stages were
widened by about 1.4x (n3/p6.75 then n8/p18), which lowered the delay sigma
to 0.71 ps and the load slope from 0.60 to 0.46 ps/fF. The same run now
gives at most 5.6 ps at ss_125C_1v71. The input capacitance rose from 8 to
12 fF.
