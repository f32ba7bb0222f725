rx_sampler deck: a search at every one of 128 codes
===================================================

With the trim widened to seven bits, the rx_sampler deck searched the
threshold of every code as the 6-bit deck had, in 779 transient runs. It
took about 830 CPU-s per run on the schematic at the typical corner, and
the drawn sampler's configuration runs it at five corners and two
temperatures, about four CPU-hours on the extraction.

The trim now moves the reference gate gn, which carries no DC current, so
an operating point per code gives the trim voltage of all 128 codes. The
deck searches the comparator's threshold at every sixteenth code only and
adds the offset, taken straight between searched codes, to each code's
trim voltage. That is 86 runs and 138 CPU-s at the typical corner. A step
of the comparator's own offset between two searched codes is spread over
their sixteen steps, which its known-answer test states.
