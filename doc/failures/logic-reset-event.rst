.. ---------------------------------------------------------------------------
.. logic-reset-event.rst    lane bench top left the lane unreset
.. ---------------------------------------------------------------------------

Lane bench top left the lane unreset
====================================

The first run of ``lane_rx_tb`` in Icarus on a behavioural sample file
ended with "lane did not lock". Every register of the lane was still X at
the end. The reset net was declared with an initial value of 0, which Icarus
applies without an event, so the asynchronous reset (on the falling edge of
``rst_n``) never fired. The bench now declares ``rst_n`` without a value and
drives it to 0 at time zero, which gives the falling edge. The Icarus benches
under ``tests/rtl`` reset the same way, and each has a case that fails when an
output is unknown after reset.
