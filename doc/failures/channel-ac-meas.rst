AC measure of a dB figure returns nothing
=========================================

A channel deck measured its loss with the dot-card
``.meas ac far_1ghz_db find vdb(v_far) at=1g``. In ngspice-45 this printed
"can't parse 'vd'" and "no data saved for A.C. Small signal analysis", and
the run was aborted, both in plain ngspice and under ``signoff sim``. The
dot-card measure builds a save list from its vector and cannot read
``vdb(...)`` or ``vm(...)``. Adding ``.save all`` lets the run finish, but
``find v(x)`` then returns the real part and not the magnitude. The deck now
runs ``ac`` and ``meas ac ... find vdb(...)`` inside ``.control`` and prints
the figures from there.
