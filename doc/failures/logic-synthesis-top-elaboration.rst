.. ---------------------------------------------------------------------------
.. logic-synthesis-top-elaboration.rst    per-module synthesis lost its top
.. ---------------------------------------------------------------------------

Per-module synthesis lost its top
=================================

Once ``toulane_top`` instantiated the lanes, the synthesis test of
``toulane_rx_lane`` stopped with "Module `toulane_rx_lane' not found".
``read_slang`` elaborates only the modules that nothing instantiates, so with
every file read it built ``toulane_top`` alone and ``synth -top`` found no
separate lane module. The test now names the module with ``read_slang --top``
for each synthesis run.
