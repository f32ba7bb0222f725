tx_driver receive pad over the device limit
===========================================

The lane bench put the receive pad at 1.959 V at tt_025C_1v80 and 2.05 V
at ff_n40C_1v89, against the 1.95 V operating limit of the 1.8 V devices
that the pad reaches. The first suspect was the driver, whose resistance
sits below the line impedance at the fast corner, so that it launches more
than half the swing and the open far end doubles it.

Cause
-----

The ``pad_overshoot`` block deck drives the victim and both neighbours with
the driver through the channel ladder and its pads, with the lane's
far-end loads, and times every event on a settled line. Scratch variants of
the same set-up replaced the victim's driver by a source behind a resistor,
or the neighbours by the lane's bench sources (100 ps ramps through
50 ohm), to split the parts. All figures below are from the schematic.

The table below gives the pad's excursion beyond the rail at each part.

===============================================  ============  ============
Part                                             tt_025C_1v80  ff_n40C_1v89
===============================================  ============  ============
Launch and doubling, source of 37.5 to 62.5 ohm  not run       3 to 13 mV
Same, driver after its rising edge (deck)        5 mV          7 mV
Output stage kick before a falling edge (deck)   34 mV         31 mV
Both neighbours rising on a high victim (deck)   172 mV        189 mV
Same, neighbours as the lane's bench sources     165 mV        165 mV
Lane bench, whole PRBS run                       159 mV        160 mV
===============================================  ============  ============

The own edge is not the cause. A linear source of the driver's resistance
gives 6 mV of overshoot at the fast corner with edges of 27, 50 or 80 ps
alike, because the pads and the 48 ohm of trace resistance damp the 45 ps
line. The pulse comes from the neighbours, and the figures fit backward
coupling of their reflections. Their edges reflect at their open far ends,
and the reflected waves couple backward onto the victim, which is open at
the same end, so the pulse reaches the victim's pad at full size before its
own driver can act. The pulse follows the neighbours' swing and edge, and
the victim's driver changes it only a little. The kick of the output stage (gate
to drain charge of the output device that turns off) adds to it only when a
victim edge starts about 100 ps after both neighbours switch, which gave
183 mV at ff_n40C_1v89.

Attempts
--------

Each attempt was a copy of the driver in the pad deck at ff_n40C_1v89 and
in the tx_driver block bench. The table below lists them.

===  ============================================  ==========  ===================================
No.  Change                                        Pad, ff     Driver rows
===  ============================================  ==========  ===================================
0    none                                          2.079 V     met
1    series strips lengthened, 44 ohm at ff        2.079 V     pull-down 63.5 ohm at ss, missed
2    second pre-driver stage halved                2.077 V     met at ff and at ss -40 C (64 ps)
3    turn-off side of each gate driver cut to      2.057 V     rise 85 ps at tt, missed
     12 um PMOS and 6 um NMOS
===  ============================================  ==========  ===================================

Raising the resistance towards the line makes the pulse larger, because
the victim is held less firmly while it arrives. With a source behind a
resistor the pulse at ff_n40C_1v89 grew from 164 mV at 37.5 ohm to 191 mV
at 62.5 ohm. Slowing the pre-driver moved the edge only where it was
already slow, since the output stage sets it at the fast corner. Slowing
the output devices' turn-off slowed the neighbours' rising edges and cut
the pulse to 147 mV at tt_025C_1v80 (pad 1.947 V), but the rise edge broke
its 80 ps row and the crowbar energy rose from 0.32 to 1.68 pJ per
transition. Neighbour ramps of 50, 100, 200 and 300 ps gave 180, 165, 138
and 109 mV at tt_025C_1v80, so no edge inside the 80 ps row brings the
fast corner under the limit.

Outcome
-------

The driver is kept as it was. Within its rows the pulse at ff_n40C_1v89
cannot fall much below 144 mV, the figure with the victim behind 37.5 ohm
and the neighbours as ramps of 80 ps (20 to 80 %) behind 62.5 ohm, which
leaves the pad at 2.03 V. As a check
outside the driver, the ladder was regenerated with the mutual terms
divided by two, three and four. The pad deck then read 1.985 V, 1.962 V and
1.952 V at ff_n40C_1v89, and from a third of the coupling on the output
stage kick decides the peak. With the pull-up's turn-off device cut from
30 to 12 um the kick falls from 31 to 18 mV and the quarter-coupled pad
reads 1.941 V, while the driver rows still hold in the block bench at the
three corners and at ss_125C_1v71 with -40 C (fall edge 41 ps at
tt_025C_1v80 and 54 ps at ss_125C_1v71, crowbar 0.71 pJ). That
change gains nothing on the present channel, so it is not made. The pad
rows need less coupling between neighbours, or a lower swing, and stay open
until then.
