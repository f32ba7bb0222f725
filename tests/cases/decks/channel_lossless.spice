* ---------------------------------------------------------------------------
* channel_lossless.spice    uncoupled lossless trio without pads
* ---------------------------------------------------------------------------

* Test fixture only. Three separate 50 ohm lines of 150 ps with bare ends,
* so a step through R reaches exactly 2 Z0 / (Z0 + R) of its size at an
* open far end, and no line couples to another. The pads are left out
* because a capacitor at each end turns the second arrival into a spike.

.subckt toulane_channel3_pads a_near v_near b_near a_far v_far b_far gnd
Ta   a_near gnd a_far gnd z0=50 td=150p rel=10
Tv   v_near gnd v_far gnd z0=50 td=150p rel=10
Tb   b_near gnd b_far gnd z0=50 td=150p rel=10
.ends toulane_channel3_pads
