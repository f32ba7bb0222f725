Lane: fast-corner run on the extraction past its time-out
=========================================================

With the extracted sampler at all twelve positions, the lane at
ff_n40C_1v89 did not finish within the bench's 40 minutes on a machine that
ran three lanes and the sampler's own configuration at once; tt and ss took
1,488 and 1,343 CPU-s. The time-out was raised to 90 minutes. No lane figure
at that corner was seen in this session.
