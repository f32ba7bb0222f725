rx_sampler: offset after trim 9 mV low with fixed reference copies
===================================================================

With the tie split in two and the pad switch's nfet widened to 12 um, the
mismatch bench at the typical corner read an offset after trim of -5.5 to
-13.2 mV over its 30 seeds, against 3.9 mV at worst before, so the row
sampler_offset (at most 10 mV) was missed.

Cause
-----

The reference copies of the pad switch and of the tie were held in their
operating states by vdd and vss, so gn always settled from each kick
through the pad switch's path. In calibration gp settles through the tie,
whose two halves in series now have about four times the resistance of
the widened pad switch, so the precharge kick left a different residue on
gp than on gn. The calibration then found a code for a threshold that
operation does not have.

Fix
---

The copies' gates follow cal and calb as the originals do, so gn sees the
pad switch's path in operation and the tie's path in calibration. On a copy
of the extraction with the copies' gates moved to cal and calb, seeds 3, 22
and 18 at tt read -0.18, +1.28 and -0.26 mV, against -13.2, -12.9 and
-5.5 mV before.
