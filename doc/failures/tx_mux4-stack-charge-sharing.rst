tx_mux4: data-dependent jitter from shared stack nodes
======================================================

The first tx_mux4 drove a shared node through four clocked-inverter branches,
each a stack of three devices (opening phase, closing phase and data). In the
tx_mux4 block deck it decoded every bit, but the output crossings moved with
the earlier bits by 87 ps at tt_025C_1v80, 106 ps at ss_125C_1v71 and 68 ps at
ff_n40C_1v89, and the shortest UI fell to 395 ps at the slow corner.

The cause was charge sharing. The middle node of a neighbouring branch stays
connected to the shared node through its own open clock device while its
other devices are off, and that node still holds a level set by a bit two or
three UI back. Swapping the opening and closing phases in the stacks moved
the memory from one neighbour to the other and made it worse (147 ps at the
slow corner). A NAND3 into NAND4 version gave 67 to 183 ps at the slow corner
over the five sizings tried.

The fix decodes each window first (a NAND of ck(k) and ck(k+3) for the
PMOS side and a NOR of ck(k+1) and ck(k+2) for the NMOS side) and drives the
shared node through two-device branches with the window device next to the
node, so only the open branch touches it. A small device resets the middle
node of every closed branch to its rail. Without the reset devices the
jitter was 12 ps at the slow corner and with them it is 2.3 to 2.6 ps at the
three corners, with the shortest UI at 497 ps.
