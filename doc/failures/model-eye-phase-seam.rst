Model: statistical eye cut at a phase seam
==========================================

The first statistical eye was read over clock phases 0 to 1 UI from the
bit start, treated as periodic, and the jitter was spread over phase by
wrapping at the ends. At the typical corner it printed 0.70 UI. Carrying
the jitter past the ends without a wrap still left the bathtub stepping
from 1e-8 to 0.5 within one 5 ps phase step. The eye of one bit is not
periodic in phase. A sample a little past the end of the UI still belongs
to its own bit, while a sample at phase 0 belongs to the bit's rising
edge, so the wrap joined two different eyes. The decision response starts
about 90 ps before the source bit does, so the seam fell inside the open
eye.

The eye is now read over one UI centred between the half-height points of
the victim's pulse, so both ends fall in the crossings, and the jitter is
spread over phases carried past both ends. The same block figures give
0.75 UI. Tests check the width of a clean pulse under Gaussian jitter
against erfc at two jitter values, and the worst height within UI/6 of
the centre with the closing cursor on either side.
