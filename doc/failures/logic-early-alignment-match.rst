.. ---------------------------------------------------------------------------
.. logic-early-alignment-match.rst    alignment word found one word early
.. ---------------------------------------------------------------------------

Alignment word found one word early
===================================

In ``pick_tb`` the first lane runs counted three bit errors in every checked
word although the PRBS checker counted none. The bench assumed that exactly
two alignment words leave the aligner. When the PRBS bits just ahead of the
first alignment word equal the end of that word, a raw word that starts a bit
or two early is already a rotation of 16'h0F35, so the aligner confirms one
word sooner and three alignment words leave. The aligner is correct in this
case, because the confirmed rotation is the true one. The benches now fix the
word index from the first output word that is not the alignment word, and a
reader of the lane bench output must allow two or three leading alignment
words.
