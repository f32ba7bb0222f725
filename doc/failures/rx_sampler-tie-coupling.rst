rx_sampler: pad edges on vref through the drawn tie switches
===========================================================

With the redrawn sampler placed back, the lane's vref ripple read 8.1 mV at
tt and 6.4 mV at ss against its 3 mV row (2.2 mV on the schematic), and the
sampler's ripple deck read 3.7 to 5.0 mV at every corner of its own
configuration. In the tt lane vref swings about 7 mV within every 8 ns of
the PRBS part, following the data, with no slow drift.

Cause
-----

The tie switches xtie_n and xtie_p, off in operation, sit between gp_in,
which follows the pad's full swing, and vref. Their source and drain strips
couple gp_in to vref by 1.31 fF per sampler in the extraction, about 1.1 fF
of it inside the switches' own fingers. Twelve samplers then put about
28 fC on vref at each 1.8 V pad edge. The reference side no longer adds a
kick path of its own, because gt reaches vref only through 33 kohm.

Fix
---

Not built yet. A tie split in two switches in series, with their middle
node pulled to vss while cal is low, shunts the coupling before it reaches
vref. Both rows stand in the pending list with these figures.

The pad switch shows the same fault the other way round. With cal high it
is open, and its drawn strips couple inp to gp_in by 4.2 fF, so with
PRBS7 on inp the closed tie passes the edges to vref. The calibration deck
reads a vref shift of 22.4, 18.8 and 25.5 mV at tt, ss and ff on the
extraction (0.48 mV on the schematic, 0.01 mV with inp held at either
rail), and the code found with PRBS7 on inp lies 3 codes (about 3 mV) from
the others. A pad switch split the same way, with its middle node grounded
while cal is high, is the fix. Rows cal_vref_shift and cal_code_spread
stand in the pending list.
