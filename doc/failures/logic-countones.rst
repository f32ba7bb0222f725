.. ---------------------------------------------------------------------------
.. logic-countones.rst    $countones gave wrong error counts in Icarus
.. ---------------------------------------------------------------------------

$countones gave wrong error counts in Icarus
============================================

After the index fix above, ``pick_tb`` still counted one more bit error with
every word, although the words printed beside the count matched the sent
words. The count came from ``$countones`` applied to an XOR with a function
call as its operand, which Icarus 13 evaluated wrongly in this form. The
bench now counts differing bits in a small loop of its own, and the counts
agree with the PRBS checker.
