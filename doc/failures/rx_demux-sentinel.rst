.. ---------------------------------------------------------------------------
.. rx_demux-sentinel.rst    false order errors from a read sentinel
.. ---------------------------------------------------------------------------

rx_demux: false order errors from a read sentinel
=================================================

The first analysis of a typical-corner rx_demux run printed 87000 order
errors while every d matched its sample. The analysis preset each read value
to -1 and counted a read below zero as a failed measure, but a d or s held low
settles a few microvolts below ground, so nearly every low bit counted as a
failed read. The sentinel is now -100 and a read counts as failed only below
-50. Trials of the control language while the deck was written also showed
that ``>`` inside ``let`` is an output redirect, so the deck compares with
``gt`` there.
