.. ---------------------------------------------------------------------------
.. logic-channel-icarus-time.rst    model channel too slow in Icarus
.. ---------------------------------------------------------------------------

Logic bench: model channel too slow in Icarus
=============================================

The first model channel computed every sample of the seventeen lanes in
Icarus from byte tables of the taps, and took about 94 ms for each line of
24 samples. Written out flat, with the noise drawn from a table, it still
took 36 ms a line, so one training of about 300 word clocks cost some 20
CPU-seconds and the bench's 42 cases would have needed far more than its 5
CPU-minute budget.

The slice bench and the training harness therefore run in Verilator
(``--binary --timing``), where the same 2,000 lines take 0.4 CPU-seconds.
Verilator unrolled the channel's lane loops into 24 MB of C++ at first, so
both builds pass ``--unroll-count 8``. The channel stays Icarus-compatible,
and its known-answer tests and the reset test run in Icarus.

Verilator runs a non-blocking assignment in a task called from an initial
block as a blocking one, which raced the slice's own clock edge. The bench
drives the APB, ``train_start`` and the marker request on falling edges.
