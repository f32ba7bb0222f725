Ladder branch fits with corners in the wrong place
==================================================

With the corner frequencies of the skin-effect branches spread only over the
fit band (10 MHz to 10 GHz), the five R-L branches missed the (1 + j) sqrt(f)
impedance by up to 21 % at the band edges, because sqrt(f) keeps bending past
the last corner. With the corners half a decade beyond each end the error is
3.6 %. The dielectric branches showed the opposite. Corners half a decade
outside the band left a 20 % ripple in tan delta with four branches, and
corners on the band edges bring it to 6 %. Both choices are fixed in
``toulane.channel`` and checked by ``tests/test_channel.py``.
