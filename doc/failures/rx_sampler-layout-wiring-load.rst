rx_sampler layout: wiring loads doubled the decision and bent the trim steps
============================================================================

The first drawn sampler ran every net on metal 2 tracks at a 0.5 um pitch
through long rows that held the calibration path, the comparator and the SR
latch together. Its own extraction gave 63 fF of wiring on each of x1 and
x2, 23 fF of it between them on neighbouring tracks, 17 to 19 fF on o1 and
o2, 10 fF on q and qb and 106 fF on tail, where the schematic's estimated
loads were 0.5 to 1 fF. The rx_sampler deck at tt_025C_1v80 gave a
decision of 595 ps against 277 ps on the schematic, a largest step of
4.82 mV and a mid-code offset of +40 mV.

The calibration path was moved into rows of its own, the latch, precharge
and SR latch devices were placed together about the pair, the tail device
was moved to the end of its row, x1 and x2 were separated by the vb track
and brought up through the middle of the legs, and the comparator's inner
nodes were spaced 1 um apart. The wiring came down to about 36 fF on x1 and
x2, 11 fF on o1 and o2 and 12 fF on q and qb, and the decision at
tt_025C_1v80 to 525 to 529 ps. The remaining x1 and x2 load was mostly the
drains of the 63 leg units on each side, interleaved over two tiers of
about 50 um, so each of x1 and x2 crossed both tiers. With the code side's
legs in one tier and the fixed copy's in the other, x1 and x2 came to 27
and 24 fF and the decision to 495 ps at tt_025C_1v80 and 725 ps at
ss_125C_1v71 (commit 665dbfc), still well over the 400 ps row.

The trim steps were bent by the wiring of the code side's upper leg nodes
(n0a to n5a), whose charge each evaluation dumps. With the halves of bits 5
and 4 at the two ends of their tiers, and later with x1 running beside the
n5a track, a threshold pair at codes 31 and 32 (first decision after the
operating point, tt_025C_1v80) gave 9.8 mV against 2.1 mV on the
schematic. Removing the capacitors of the a side's n nodes from the
extraction brought it back to 2.2 mV, while those of the m nodes or of tail
changed nothing. The a halves were placed side by side (BAAB), x1 and x2
were kept on the tracks over the legs, and each n node became a metal 1
bar under its leg, so that its wiring follows the bit's width (0.7 fF for
bit 0 to 14.4 fF for bit 5). On 665dbfc the deck gives a largest step of
3.80 mV at tt_025C_1v80 and 3.75 mV at ss_125C_1v71, at the carries into
bits 3 and 5, and no reversal, against 2.57 and 1.83 mV on the schematic,
so the steps still miss their 3 mV row with this circuit.
