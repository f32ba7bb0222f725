tx_driver fall edge too slow with strongly skewed gate drivers
==============================================================

To cut the crowbar current, the gate drivers of the output stage were
skewed hard (8 um NMOS on the pull-up gate, 10 um PMOS on the pull-down
gate). The tx_driver block bench at ss_125C_1v71 then showed a 20-80 %
fall edge of 87 ps at the pad, against the 80 ps limit, although the
crowbar energy fell from 0.51 pJ to 0.16 pJ per transition at the typical
corner.

The weak side of each gate driver is the one that turns its output device
on, so it sets the pad edge. The skew was reduced. The final gate drivers
are 30 um PMOS and 10 um NMOS on the pull-up gate, and 24 um PMOS and
16 um NMOS on the pull-down gate. The fall edge is 40 ps at ss_125C_1v71
and the crowbar energy 0.32 pJ per transition at the typical corner, half
that of plain 2:1 gate drivers.
