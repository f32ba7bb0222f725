* ---------------------------------------------------------------------------
* rx_sampler_delay.spice    stand-in sampler with known output delays
* ---------------------------------------------------------------------------

* Test fixture only. The ideal comparator of rx_sampler_ideal.spice with cal
* low, whose threshold lies standin_offset above vref at code 64, moves
* down by standin_step per code and rises by standin_jump from code
* standin_jump_code on. The decision is taken when clk crosses vdd/2 and
* reaches q after a pos delay and qb after a neg delay. Codes below 32
* take standin_delay_pos_low and standin_delay_neg_low, codes above 96 the
* _high pair, and the codes between standin_delay_pos and
* standin_delay_neg. A delay longer than the clock period keeps that
* output one decision behind. standin_dead holds q low and qb high
* whatever the input. held keeps the input difference of the last
* decision. standin_hidden moves the threshold from standin_hidden_code on
* without showing on gn, as a step of the comparator's own offset would.
* standin_drift raises the threshold in proportion to the time after
* standin_drift_start, as a reference side that walks off over many
* decisions would.

* The delays are taken from the time since the last rising clock edge,
* held on capacitors. Lossless lines are not used, because ngspice 45
* reads freed line memory when a second transient follows.

.subckt rx_sampler inp vref clk cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd vss

.model track sw vt=0.9 vh=0.001 ron=100 roff=1e12
.model high sw vt=0.9 vh=0.001 ron=1 roff=1e12
.model low  sw vt=-0.9 vh=0.001 ron=1 roff=1e12

* code and decision input
Bcode code vss V = (v(trim0) > v(vdd)/2 ? 1 : 0) + (v(trim1) > v(vdd)/2 ? 2 : 0)
+ + (v(trim2) > v(vdd)/2 ? 4 : 0) + (v(trim3) > v(vdd)/2 ? 8 : 0)
+ + (v(trim4) > v(vdd)/2 ? 16 : 0) + (v(trim5) > v(vdd)/2 ? 32 : 0)
+ + (v(trim6) > v(vdd)/2 ? 64 : 0)

* trim voltage on the reference gate, as the real sampler's gn
Bgn  gn   vss V = v(vref) - {standin_step}*(v(code) - 64)
+ + (v(code) > {standin_jump_code} - 0.5 ? {standin_jump} : 0)
Bdiff diff vss V = ({standin_dead} > 0.5) ? -1 : (v(inp) - v(gn) - {standin_offset}
+ - (v(code) > {standin_hidden_code} - 0.5 ? {standin_hidden} : 0)
+ - {standin_drift}*max(time - {standin_drift_start}, 0))
Rclk clk vss 1meg

* clocked hold, and the input difference held the same way for probes
Bdec dec  vss V = v(diff) > 0 ? v(vdd) : 0
Strk dec  hold clk vss track
Chold hold vss 10f
Sovd diff held clk vss track
Covd held vss 10f

* time of the last rising edge in ns, and the decision before it
* Each held node is copied by a source before the next switch, so that no
* two capacitors share charge.
Bnow now  vss V = time*1e9
Sea  now  edge_a vss clk low
Cea  edge_a vss 10f
Bea  edge_c vss V = v(edge_a)
Seb  edge_c edge_b clk vss high
Ceb  edge_b vss 10f
Bhc  hold_c vss V = v(hold)
Spa  hold_c prev_a vss clk low
Cpa  prev_a vss 10f
Bpa  prev_c vss V = v(prev_a)
Spb  prev_c prev_b clk vss high
Cpb  prev_b vss 10f
Bage age  vss V = time*1e9 - (v(clk) > 0.9 ? v(edge_a) : v(edge_b))
Bprv prev vss V = v(clk) > 0.9 ? v(prev_a) : v(prev_b)

* delays of the code's group, in ns
Bdp  dpos vss V = 1e9*(v(code) < 31.5 ? {standin_delay_pos_low}
+ : (v(code) > 96.5 ? {standin_delay_pos_high} : {standin_delay_pos}))
Bdn  dneg vss V = 1e9*(v(code) < 31.5 ? {standin_delay_neg_low}
+ : (v(code) > 96.5 ? {standin_delay_neg_high} : {standin_delay_neg}))

* outputs
Bq   q    vss V = ((v(age) > v(dpos)) ? v(hold) : v(prev)) > v(vdd)/2 ? v(vdd) : 0
Bqb  qb   vss V = ((v(age) > v(dneg)) ? v(hold) : v(prev)) > v(vdd)/2 ? 0 : v(vdd)

.ends rx_sampler
