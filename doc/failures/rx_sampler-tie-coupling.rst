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

The tie is now two halves in series (each 6/12 um, as the single tie was)
with a 1 um nfet that grounds their middle node tm while cal is low, and
its reference copy is split the same way. In the extraction vref couples
to gp_in by 0.006 fF, against 1.31 fF before. The ripple deck then read
1.5 to 2.1 mV at tt, ss and ff at both temperature ends, and the lane
2.40, 1.93 and 2.82 mV at tt, ss and ff.

The pad switch shows the same fault the other way round. With cal high it
is open, and its drawn strips coupled inp to gp_in by 4.2 fF, so with
PRBS7 on inp the closed tie passed the edges to vref: the calibration deck
read a vref shift of 22.4, 18.8 and 25.5 mV at tt, ss and ff on the
extraction (0.48 mV on the schematic, 0.01 mV with inp held at either
rail), and the code found with PRBS7 on inp lay 3 codes from the others.
The attempts below were made on it.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Pad switch
     - Result on the extraction
   * - Split in two 6/12 um halves with a grounded middle node, as the
       tie
     - inp to gp_in 0.017 fF, but the two halves in series raised the
       sampler's input capacitance from 80 to 111 fF at tt (370 fF more on
       each pad) and the decisions at codes 0 and 64 failed at ss, -40 C
   * - The same with 12/24 um halves
     - input capacitance 145 fF, code-0 decisions still failed at ss,
       -40 C
   * - Single switch with contacts over the middle 30 % of each finger
     - inp to gp_in 1.44 fF at a 6 um nfet and 1.79 fF at the 12 um nfet
       that the cold decision needs (3.9 fF with full contacts)

The single switch with short contacts is kept. With it the calibration
deck reads a vref shift of 8.65, 6.47 and 9.98 mV at tt, ss and ff with
PRBS7 on inp, and the code found with PRBS7 lies 2 codes from the others
at each corner (``signoff sim`` of bench rx_sampler_cal on the final
layout). Twelve samplers
coupling 1.79 fF each put about 39 fC on the 5.8 pF of rx_vrefcap at each
1.8 V edge, about 6.6 mV. The 1 mV row needs under 0.27 fF per sampler,
which only the split switch reached. In training the partner sends idle
words of zeros during CAL, and with inp held at either rail the shift is
0.006, 0.85 and 0.077 mV at tt, ss and ff. Rows cal_vref_shift and cal_code_spread
stand in the pending list with these figures.
