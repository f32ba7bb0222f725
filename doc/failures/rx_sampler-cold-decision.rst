rx_sampler: slow decision and lost trim range at ss, -40 C and 1.71 V
=====================================================================

The rx_sampler deck at ss_125C_1v71 with -40 C (run
``build/runs/cold/base_ss``, sampler of commit 8483e6a) gave
sampler_decision_ps = 4651.7 and trim_range_mv = 0, with two clipped
searches, three reversals and a mid-code offset of -25.0 mV. The rows
sampler_decision_cold and trim_range_cold missed, and so did the sf and fs
crossings at -40 C and 1.71 V.

Cause
-----

The series gate between inp and the comparator gate, and its copy on the
vref side, were standard nfets with pfets. At mid-rail both devices see a
gate drive of vdd/2, which is about their threshold at ss, -40 C and
1.71 V. An operating point put the gate at 61 kohm there, against 6.4 kohm
at ss_125C_1v71 and 5.8 kohm at tt_025C_1v80 (53 kohm at fs, 9 kohm at sf).
The node waveforms showed gp and gn kicked up to about 1.06 V in precharge
and down to 0.76 V in evaluation, still 10 to 20 mV apart at the next
clock edge, with a difference that followed the previous decision. The
comparator therefore compared its own history, which read as -22 mV of
offset, a threshold that moved between decisions (the clipped searches)
and a -10 mV input that was decided high. The standard input pair also ran
close to weak inversion there (threshold 0.79 V against a gate at 0.8 V),
so a correct decision still took about 620 ps.

The calibration front end of commit fea5d86 (pad switch and tie before an
always-on series gate) has the same standard nfets and reached 47 kohm at
that crossing.

Attempts
--------

The attempts below were run on private copies of the subcircuit with the
kit's models at each corner. A short copy of the rx_sampler deck searched
codes 32, 0 and 63 only and then measured the decision time exactly as the
deck does. The range columns give the code 0 side and then the code 63
side.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Change against the sampler of 8483e6a
     - Decision at ss, -40 C, ps
     - Range at ss, -40 C, mV
     - Range at ff, -40 C, 1.89 V, mV
     - Range at ff, 125 C, 1.71 V, mV
   * - none
     - 4677
     - 68.8, 23.9
     -
     -
   * - low-threshold nfets in the series gate, tie and copy
     - 619
     - 33.0, 54.6
     -
     -
   * - the same and low-threshold latch nfets
     - 591
     - 30.8, 52.1
     -
     -
   * - low-threshold gate nfets and input pair, standard legs
     - 389
     - 13.4, 11.8
     -
     -
   * - low-threshold gate nfets, input pair and legs
     - 334
     - 33.6, 54.9
     - 88.9, 67.9
     - 51.2, 45.1
   * - the same, leg gates on 0.53 vdd from a poly divider, bottom 0.45 um
     - 315
     - 43.8, 100.5
     - 91.6, 77.1
     - 50.4, 45.4
   * - low-threshold top device, standard bottom device in each leg
     - 359
     - 19.1, 19.0
     - 26.8, 16.0
     -
   * - low-threshold input pair 8/0.25 or 10/0.20
     - 331, 317
     - clipped, 50.0 and 69.8
     - clipped
     -
   * - tail 60 um
     - 302
     - 42.0, 100.1
     - 99.3, 86.2
     - 54.2, 49.7

The low-threshold gate removes the history and the offset (mid code
-1.9 mV), and the low-threshold pair brings the decision under 400 ps. The
range then follows the pair's overdrive, which is smallest at ss, -40 C and
largest at ff, -40 C and 1.89 V, so no leg size met both the 45 mV range at
the first and the 3 mV step at the second. The full deck on the divider
variant gave trim_step_mv = 3.32 at ff_n40C_1v89, with steps growing
smoothly from 2.46 mV at code 63 to 3.32 mV at code 0.

Two more changes narrowed the gap. The legs' top devices moved to a
node vbm set by one leg unit run as a diode from a poly resistor, so the
leg current no longer falls with the pair's current where the pair is weak.
The bottom devices stay on vb and keep part of the tracking. A wider
low-threshold gate (3 um) cut the kick on gp and gn at ss, -40 C, which
halved the difference between the two sides of the range there.

Candidate
---------

The candidate is made on the front end of commit fea5d86: every nfet of the
pad switch, tie, series gate and their vref copy is low-threshold at its
existing width (6.7 kohm at ss, -40 C and 1.71 V), the input pair is
low-threshold 8/0.15, and each leg is a low-threshold 0.64/0.15 on vbm over
a low-threshold 0.64/0.30 on vb. vbm comes from a 70 kohm xhigh_po resistor
into a copy of one leg and is held by 1.5 pF of nfet gate. The short deck
gave the figures below, and the full deck was run at ss, 125 C only.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - Decision, ps
     - Range, code 0 side, mV
     - Range, code 63 side, mV
   * - tt, 25 C, 1.80 V
     - 196
     - 62.9
     - 59.2
   * - ss, 125 C, 1.71 V
     - 279
     - 66.2
     - 82.3
   * - ff, -40 C, 1.89 V
     - 147
     - 59.1
     - 46.0
   * - ss, -40 C, 1.71 V
     - 303
     - 52.7
     - 105.5
   * - ff, 125 C, 1.71 V
     - 190
     - 52.2
     - 48.2
   * - sf, -40 C, 1.71 V, rc high
     - 197
     - 67.8
     - 55.2
   * - fs, -40 C, 1.71 V, rc high
     - 291
     - 91.7
     - 86.5

The full deck at ss, 125 C gave trim_step_mv = 3.35 against the 3 mV row,
which the present sampler meets there (1.99 mV). The step grows smoothly
from 2.01 mV at code 0 to 3.35 mV at code 63, because the pair's
transconductance falls as the threshold moves below vref. The candidate
therefore does not land. Every variant with a low-threshold pair put the
smaller range at one corner and the larger step at another within a few
per cent of the two rows, so a range that does not follow the pair's
overdrive, or a seventh trim bit, is the likely way forward.

The low-threshold pair raises the pair's offset sigma from about 4.3 mV to
about 7.0 mV by the kit's matching coefficients (5.456 against 3.356 mV um),
and the low-threshold leg units carry 1.6 times the mismatch of the
standard ones. The sampler mismatch bench was not run on the candidate.
