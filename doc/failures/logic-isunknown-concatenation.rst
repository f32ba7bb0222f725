.. ---------------------------------------------------------------------------
.. logic-isunknown-concatenation.rst    $isunknown misread a concatenation
.. ---------------------------------------------------------------------------

$isunknown misread a concatenation in Icarus
============================================

The reset case of ``top_tb`` failed although every output printed as 0 or 1.
The check applied ``$isunknown`` to one concatenation of all the outputs of
``toulane_top``. Icarus 13 returns 1 for some concatenations of known bits,
for example ``$isunknown({a, b})`` with a 2-bit ``a`` and a 1-bit ``b`` both
zero, while the same call on each part returns 0. The bench now takes the
XOR reduction of the concatenation and compares it with ``1'bx`` using
``!==``, which is X whenever any bit is X or Z. A reset test on Icarus must
not rest on ``$isunknown`` of a concatenation.
