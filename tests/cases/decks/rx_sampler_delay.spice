* ---------------------------------------------------------------------------
* rx_sampler_delay.spice    stand-in sampler with known output delays
* ---------------------------------------------------------------------------

* Test fixture only. The ideal comparator of rx_sampler_ideal.spice at code
* 32, whose threshold lies standin_offset above vref. The decision is taken
* when clk crosses vdd/2 and reaches q after standin_delay_pos and qb after
* standin_delay_neg, each through a matched lossless line. standin_dead
* holds q low and qb high whatever the input. held keeps the input
* difference of the last decision.

.subckt rx_sampler inp vref clk cal trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

.model track sw vt=0.9 vh=0.01 ron=100 roff=1e12

* decision input
Bdiff diff vss V = ({standin_dead} > 0.5) ? -1 : (v(inp) - v(vref) - {standin_offset})
Rclk clk vss 1meg

* clocked hold, and the input difference held the same way for probes
Bdec dec  vss V = v(diff) > 0 ? v(vdd) : 0
Strk dec  hold clk vss track
Chold hold vss 10f
Sovd diff held clk vss track
Covd held vss 10f

* delayed outputs
Bqs  qs   vss V = v(hold) > v(vdd)/2 ? v(vdd) : 0
Bqbs qbs  vss V = v(hold) > v(vdd)/2 ? 0 : v(vdd)
Tq   qs   vss qd  vss z0=50 td={standin_delay_pos}
Rqd  qd   vss 50
Tqb  qbs  vss qbd vss z0=50 td={standin_delay_neg}
Rqbd qbd  vss 50
Bq   q    vss V = v(qd)
Bqb  qb   vss V = v(qbd)

.ends rx_sampler
