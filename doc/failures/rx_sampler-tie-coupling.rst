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
