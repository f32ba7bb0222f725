rx_clkdiv bench printed zeros for a divider that never toggles
==============================================================

A known-answer test ran the rx_clkdiv block bench (six releases, no
bisection) on a stand-in divider whose clk250 is held at ground. ngspice
exited 0 and printed clkdiv_phase_slips = 0 together with zero delay, duty
and edge figures, so the slip row would have passed.

The bench set every figure to 0 in the const plot before the first run and
never checked the clk250 measures. When tc1 failed, the latency expression
had no vector to read, the comparison fell through, and no slip was counted.

Every measure is now preset to -1e30 in its own plot and checked. A failed
measure on which the slip count rests (ph9 and rstb references, the clk250
edges of the reference run, the assertion run and each release) counts as a
slip. Figures start at -1e30 and one whose measures failed is reported as
not measured instead of being printed. The stuck stand-in now gives eight
slips in the short run, and the real cells still give none at the three
corners.
