rx_sampler: calibration deck searched on wrong decisions
========================================================

In the rx_sampler_cal deck each cal copy was rx_sampler placed with m=12,
and every 5-step search ended at code 31 (cal_codes_at_limit = 4 at
tt_025C_1v80). A single sampler in the same conditions gave q low at
code 0 and q high at codes 16 and 31, so the search could not end at 31.

Two faults were found. First, when a subcircuit is placed with m, ngspice
drops the multipliers of the devices inside it, so every trim leg of the
m=12 copies had the weight of one unit (a test cell with an m=16 gate
capacitor gave 0.19 pF instead of 3.0 pF once another instance of it
carried m=12). Second, ngspice reads > on a let line as output
redirection, so the decision flags held the voltage of q rather than 0 or
1 and the code arithmetic went wrong.

Each cal copy is now one sampler with the vref source resistance scaled by
twelve (6 kohm) and one twelfth of the lane MIM (w=l=10.4), which is the
same circuit as twelve samplers on one phase. The decision flags are set by
if. The search also waits for the fifth clock edge, because the second
decision after the operating point lay up to two codes away from later
ones.

Near its threshold the sampler alternates between high and low decisions
over a band of input, about 3 mV wide at tt_025C_1v80 and 6 to 9 mV at
ss_125C_1v71 in 3 mV probes, and the cell with vref-gated legs showed a
band of the same size. A search with one decision per step can therefore
end one or two codes either side of the band centre, which is why all
four cases decide on the same edge.
