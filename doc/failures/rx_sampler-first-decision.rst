rx_sampler: threshold search read the first decision after the operating point
==============================================================================

The rx_sampler deck found each code's threshold from the one decision of
a 1.2 ns run that starts at the operating point. At ff_n40C_1v89 the 5-bit
trim then gave steps between codes 24 and 31 of 3.0, 6.7, 5.3, 1.3, 7.6,
2.3 and 6.0 mV, and the trim_step row read 7.6 mV. A first 6-bit trim
showed the same scatter (0.9 to 4.5 mV between neighbouring codes).

A finer time step (0.5 ps, Gear) or reltol=1e-4 moved the thresholds by
less than 0.2 mV, and a 1 Gohm bleed from each floating leg node to the
tail or a nodeset of the SR latch did not remove the scatter. A run of two
decisions, of which the second was read, gave the same thresholds whether
the first decision had been driven 200 mV high or 200 mV low, and a third
decision agreed with the second. With the second decision the steps at
ff_n40C_1v89 fell smoothly from 2.5 mV to 2.2 mV over the same codes. At
code 16 the first decision sat 6 mV away from every later one, and the
distance changed with the code, because the trim legs and their bias vb
had not yet been through a clock edge.

Each run of the threshold searches in the rx_sampler and sampler decks now
lasts 3.2 ns and the second decision is read. The search of every code
after code 0 starts just below the previous threshold, which keeps the
deck's run count close to what it was.
