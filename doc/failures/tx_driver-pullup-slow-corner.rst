tx_driver pull-up resistance over the limit at the slow corner
==============================================================

The first cut of the driver (output PMOS 250 um, NMOS 150 um, three
high_po strips of l = 0.8 um on the pull-up) gave a pull-up resistance of
63.4 ohm at ss_125C_1v71 in the tx_driver block bench, against the
62.5 ohm limit, while the typical corner read 54.4 ohm.

The series resistor had been sized at the typical corner alone. The
high_po body rises by about 21 % at the slow corner (high resistance
corner and its temperature coefficient at 125 C) and the heads by 12.5 %,
so the whole path moves by about +16 % and -15 % between the corners. The
typical value must therefore sit near 49.5 ohm for equal margin to both
limits.

The resistors were re-centred on that value (the pull-up now uses four
strips of l = 0.59 um behind a 180 um PMOS). The same bench then read
57.7 ohm at ss_125C_1v71 and 42.9 ohm at ff_n40C_1v89 for the pull-up.
