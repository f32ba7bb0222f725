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
