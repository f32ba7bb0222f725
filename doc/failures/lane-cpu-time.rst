Lane: transient too slow for its CPU budget
===========================================

The whole lane at 400 UI did not finish within 60 CPU-minutes at the
typical corner. ngspice spent about 3 minutes expanding the kit's device
subcircuits, a time that grows with the square of the device count, and
the transient ran with the sparse solver at about 9 CPU-seconds per
nanosecond.

The deck now uses KLU at a relative tolerance of 2e-3, and the serialiser
and demultiplexer were rewritten with shared clocks (460 to 190 and 1,186
to 628 devices). The lane then took 981 to 1,293 CPU-seconds per corner,
still above the 15 CPU-minute aim. In a pair of runs at the typical corner
the relative tolerance moved the eye height by 2.5 mV, the eye width by
under 0.01 UI and the energy by 0.1 %.

Once the pick and trim codes came from the model, the lock preamble went
and the deck was cut to 280 UI. Three more attempts were made at the
typical corner on the eight-core machine while other simulations ran.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Attempt
     - Expansion, s
     - Transient, s per 20 ns
   * - 280 UI, KLU, relative tolerance 2e-3
     - 128
     - 130
   * - the same with ``method=gear``
     - 122
     - 147
   * - the same with abstol 1e-10, vntol 1e-5, chgtol 1e-15
     - 123
     - 180

Neither option helped. Matrix load (the device evaluation of about 2,100
BSIM4 devices) is three quarters of the transient, and the regenerating
samplers set the time step. The whole lane bench at 280 UI, with its block
simulations and the training on the model, took 1,188 to 1,286
CPU-seconds per corner, against an aim of 12 CPU-minutes. The aim is
unmet and the lane keeps its 40-minute bench limit.

Breakpoints of the bench sources
--------------------------------

A run at the typical corner (commit da4d3fa, lane_cpu_s 1,101) was split
by stage: 49 CPU-seconds of block simulations, 59 of training on the model,
992 in ngspice and 2 of measurement. ngspice expanded the deck to 474,271
lines, which took about 2 minutes in a run without a transient. The
transient took 13,315 time points (2,149 of them rejected) and 57,180
iterations.

After every corner of the four PULSE phase sources the step fell to
1.25 ps and needed four steps to climb back to 10 ps, because ngspice
restarts at first order and a tenth of the step at each breakpoint. The
aggressors' PWL corners did the same. After 30 ns, 2,241 of the 9,032
accepted points lay within 30 ps after a phase corner. The phases and the
aggressors are now B-sources with the same waveforms (pwl of time), which
set no breakpoints. The deck also ends at 122 ns instead of 140 ns, which
still leaves ten aligned RX words (two alignment words and 128 PRBS7 bits),
the 127-bit energy window and the receive pad's and vref's extremes of the
earlier runs, all of which fell before 122 ns at the three corners.

Shorter runs were tried and dropped. Without the two skipped capture edges
and with a 16-bit preamble the lane would save 8 ns, but the first two
rx clk250 edges carried 3 to 8 wrong bits of 16 in the earlier runs at all
three corners.

The table gives the lane bench before and after at each corner, schematic.
The before runs are those of 10:28 to 11:12 at 280 UI and the typical run
of commit da4d3fa, and the after runs are those of commit 0b8759f (typical)
and 9a00e26 (the others), whose lane is the same. CPU seconds on this
shared machine move by up to a fifth with its load (the block simulations,
unchanged, took 31 to 50 CPU-seconds), so accepted time points are given
as well.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - lane_cpu_s before, after
     - 1,101, 843
     - 981, 749
     - 1,381, 1,082
   * - accepted time points before, after
     - 11,166, 7,253
     - 11,489, 7,184
     - 11,879, 8,188
   * - bits compared (errors)
     - 192 (0), 160 (0)
     - 192 (0), 160 (0)
     - 192 (0), 160 (0)
   * - eye height, mV
     - 1,753, 1,752
     - 1,623, 1,622
     - 1,812, 1,807
   * - eye width, UI
     - 0.97, 0.97
     - 0.91, 0.92
     - 0.97, 0.96
   * - model_eye_error_pct
     - 2.10, 2.02
     - 4.11, 4.03
     - 0.52, 0.06
   * - energy, pJ/bit
     - 9.592, 9.598
     - 8.751, 8.758
     - 10.50, 10.51
   * - pad peak, V
     - 1.959, 1.961
     - 1.867, 1.869
     - 2.050, 2.050

The eye is now folded over 145 bits instead of 197. On the earlier runs
the shorter fold alone moved the height by less than 4 mV and the width by
0.01 UI, both towards a more open eye.

The lane's transient now takes about three quarters of its earlier
iterations (43,003 against 57,180 at the typical corner), and the bench
still misses its 12 CPU-minute aim at every corner, by 4 % at ss, 17 % at
tt and 50 % at ff. Expansion of the kit's subcircuits, the block
simulations and the Verilator build of the training bench together take
about 3.5 CPU-minutes of it, whatever the length of the run. At ss and ff
the operating point needs gmin stepping (1,363 and 2,325 iterations), as it
did before.
Rejected time points are now a quarter of the total, against a sixth
before, since the sources' corners are no longer breakpoints.

Two options were tried at the typical corner on the deck of commit
0b8759f and dropped. With trtol=14 the run gave 42,985 transient iterations
against 43,003 and 2,266 rejected points against 2,270, because ngspice
sets trtol to xtrtol (7) for the whole circuit once XSPICE devices are
present. With itl4=30 instead of 10 Newton iterations per point the counts
were the same 42,985 and 2,266, so the rejected points are not Newton
failures.
