Lane: XSPICE logic model multiplied the time points
===================================================

With the XSPICE word source (adc_bridge, d_state, dac_bridge) in the lane
deck, ngspice reported "Reducing trtol to 1 for xspice 'A' devices" and the
transient took about 160 time points per UI at 70 ms each, which put a
400-bit run far beyond the bench's CPU budget.

ngspice lowers trtol for the whole circuit as soon as any event-driven device
is present. Only the TX logic model is event-driven, and one time step of
launch jitter on a word that has a 4 ns window does not matter, so the deck
sets ".option xtrtol=7", which keeps the usual truncation tolerance for the
transistor lane.
