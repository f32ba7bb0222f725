Lane: B-source pwl runs on past its last point
==============================================

When the aggressors became B-sources (to take their corners out of the
breakpoint list), the pattern's last segment could be a ramp. A B-source
pwl extends its last segment past the final point instead of holding the
last value, so such an aggressor would ramp beyond the rails until the end
of the run.

The writer now closes every aggressor pwl with a flat point one UI after
the last bit. A test of the lane's sources checks the level of each
aggressor at every bit against its PRBS9 pattern and the position of its
edges.
