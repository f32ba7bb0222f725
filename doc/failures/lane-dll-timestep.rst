Lane: time step collapse at the bench DLL
=========================================

The first lane transient with every block on transistors (typical corner)
stopped at about 2.4 ns with "Timestep too small", the last node named being
a branch of the DLL or trim sources. From 2.2 ns on the step fell below 1 ps
while the DLL's delayed phases started to toggle the rx_clkbuf inputs and the
demux flops.

The DLL's lossless lines were left at the default breakpoint setting (rel=1),
which places a breakpoint at every slope change of the sensed clock on every
one of the eleven lines. Together with the demux's switching this drove the
step to zero. The lines also had an ideal VCVS straight on their inputs.

The lines now carry rel=10, and each is matched at both ends (a VCVS of gain
two behind 50 ohm, and 50 ohm at the far end), so the far end carries the
sensed clock at unity gain with no reflection. A 12 ns run of the same deck
then completed with 871 accepted time points.
