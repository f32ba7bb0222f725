Lane: eye width cut by an off-centre fold
=========================================

The first whole lane run at the typical corner printed an eye width of
0.66 UI at the sampler input, while the crossings of the same waveform
through vref spread over only 15 ps. The bench placed the fold at the
maximum of the eye height, which is flat across an open eye, so the fold
landed about a third of a UI from the centre and the one-UI window cut off
the open part beyond the next crossing.

The fold is now centred half a UI from the circular mean of the crossing
phases (``measure.eye_centre``), and the same waveform gives 0.97 UI. Tests
place known crossings on both sides of the fold boundary.
