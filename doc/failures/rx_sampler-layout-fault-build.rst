rx_sampler layout: first layout fault stopped the build
=======================================================

The first layout fault moved the gate strap of xlat_n2 from the o1 track
to the o2 track. From commit efcc956 on, the layout script's own check of
the tracks it assigns refused the strap and stopped ``make layout``, and
signoff counts a fault whose build fails as no catch. The fault was
replaced by one that leaves out the via1 between the vss strap and the
calibration path's vss track. The layout builds, DRC stays clean, and LVS
reports three pfet gates missing from vss.

In a copy of the tree without a ``build/`` folder, ``make layout`` also
stopped, because its recipe removed ``build/layout`` and wrote its log one
level up into a folder that did not exist. The recipe now creates
``build/`` first.
