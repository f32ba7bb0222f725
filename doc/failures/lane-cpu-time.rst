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
