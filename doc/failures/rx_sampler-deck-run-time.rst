rx_sampler: threshold deck too slow for CI
==========================================

The rx_sampler deck took 860 to 990 s a run in the last clean-clone CI run,
where it runs six times (three corners, and each again at -40 C for the
cold rows), and it set the end of the specification part. Its threshold
search runs about 580 transients of 3.2 ns at the 5 ps maximum step that
`tran 5p 3.2n` implies. A second sampler, placed only for the input-load
AC analysis, sat in the circuit through every one of them and doubled the
device count.

The second sampler is gone. The AC analysis now runs on the sampler itself
after the decision-time section, at code 32 with rref altered to 1 mohm
(vref then sits on vmid), vsq and vofs at 0 V DC, vofs carrying the AC
source, and vclk at 0 V and then vdd. The threshold search of codes 2 to
63 looks within 1 mV of the previous threshold less the previous step, in
7 bisection steps (0.016 mV, as fine as before), and a search that ends on
the edge of that window runs again in the old window, 7 mV below to 1.5 mV
above the previous threshold, where an edge still counts as clipped. A run
now has 458 transients instead of 582.

A coarser maximum step was tried and dropped. At the typical corner
`tran 5p 3.2n 0 20p` moved the threshold of code 0 by 0.31 mV and a 50 ps
step moved it by up to 3.9 mV.

The table gives the deck before and after at each corner, schematic, on
the sampler of commit dcfeb2a. The before runs are the deck of commit
eda8fdb at tt (661 CPU-seconds), at ss (872 s of wall time) and at ff at
-40 C, which is the ff corner's own temperature (about 1,000 s of wall
time). The after runs are the deck of commit 9914787.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - CPU s a run, after
     - 192
     - 193
     - 187
   * - sampler_energy_fj
     - 735.0, 735.0
     - 674.9, 674.9
     - 786.8, 786.5
   * - trim_range_mv
     - 74.951, 74.953
     - 50.663, 50.672
     - 64.174, 64.147
   * - trim_step_mv
     - 2.974, 2.978
     - 1.995, 2.000
     - 2.659, 2.658
   * - trim_step_min_mv
     - 2.244, 2.244
     - 1.546, 1.546
     - 2.028, 2.033
   * - sampler_mid_code_offset_mv
     - -4.199, -4.201
     - -3.128, -3.119
     - -3.230, -3.225
   * - sampler_decision_ps
     - 290.27, 290.27
     - 396.96, 397.03
     - 177.62, 177.71
   * - sampler_cin_ff
     - 23.318, 23.318
     - 23.870, 23.870
     - 22.989, 22.989
   * - largest threshold change, mV
     - 0.013
     - 0.033
     - 0.092

Removing the second sampler alone left every threshold, decision time,
input load and the energy at the typical corner unchanged to the printed
digit. At ff the old deck needed dynamic gmin stepping for the operating
point of each of its 584 analyses and the new one for none, so its first
decision, and with it the whole threshold curve, sits up to 0.09 mV away
(a thirtieth of a step).

At ss and -40 C, where the sampler misses its rows, the new deck gave the
same failing figures as the old one (two clipped searches, three reversals,
smallest step -1.49 mV, decision 4,652 ps), thresholds within 0.025 mV, and
four searches repeated in the wide window (494 transients). Its energy read
530.4 fJ against 546.6 fJ.
