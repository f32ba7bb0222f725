rx_sampler: drawn deck measured on a wrong first decision
=========================================================

The first rx_sampler_drawn deck copied the input of the rx_sampler deck,
10 mV above vofs at the first clock edge and 10 mV below it at the second,
and read each search decision 0.9 ns after its edge. On the first merged
extraction at tt_025C_1v80 the search clipped at the high end of its
window of -50 to +30 mV, because the code-32 threshold of that layout lay
at +40 mV. The window was widened to -200 to +200 mV. The same extraction
at ss_125C_1v71 then gave a threshold of +9.9 mV, and both decision
measures failed ("qb did not rise after the second clock edge").

The extracted sampler took about 0.9 ns to resolve 10 to 20 mV at that
corner, so some search decisions were read before q and qb had moved, and
the search settled where the decisions happened to finish in time. The
first decision after the operating point also sits a few mV away from
later ones, and with 10 mV it left qb high, so the second decision gave qb
no rising edge to measure.

The deck now drives the first decision 30 mV above vofs, which sets q
whatever that first offset is. Each search decision is read just before
the next clock edge, since the SR latch holds it through precharge. The
times are taken at the third and fourth edges, each after a decision the
other way.
