Channel loss short of 4 dB
==========================

The first parameter set took 4.9 ohm/mm for a 2.0 x 2.0 um copper line. The
scikit-rf network of the bare victim then gave -3.49 dB at 1 GHz in 50 ohm,
outside the -4.0 +-0.2 dB that the channel must have. At 1 GHz the loss is
set almost wholly by the series resistance, 39 ohm DC plus 9.6 ohm of skin
term against a 55 ohm line, and that was too little. The line was made
1.5 um thick with a resistivity of 1.8e-8 ohm m for plated copper, which
gives 6.0 ohm/mm, and the network now gives -3.99 dB.
