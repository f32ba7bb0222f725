.. ---------------------------------------------------------------------------
.. rx_demux-weak-keeper.rst    slow writes against unclocked keepers
.. ---------------------------------------------------------------------------

rx_demux: slow writes against unclocked keepers
===============================================

The first hand-written rx_demux used a 12-device flop whose master and slave
were each held by an unclocked long-channel inverter (0.42/1 um) instead of a
clocked keeper. Its rx_demux deck at tt_025C_1v80 printed 29 order errors and
a setup of 1.0 ns. A waveform run of the same deck showed that a 1 written
through the slave gate took up to 0.8 ns, so the select flop fell 0.85 ns
after ph3 and the first retime changed late. A 1 reaches the node through two
PMOS devices in series (the driving inverter and the gate's PMOS), which at
the node's midpoint deliver little more than the keeper's NMOS sinks, so the
ratio of about 3 that was expected from the widths was not there.

The master keeper was removed, because the master holds for at most 1 ns on
every clock here (ph9, ph3 and both gated clocks are high for 1 ns), and the
slave and the select latch got clocked keepers that are off while their gate
writes. The flop stays at 12 devices and the deck then printed 0 errors at
all three corners.
