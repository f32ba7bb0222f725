* ---------------------------------------------------------------------------
* rx_sampler_jump.spice    stand-in sampler with one step off the rest
* ---------------------------------------------------------------------------

* Test fixture only. The ideal comparator of rx_sampler_ideal.spice, whose
* threshold also rises by standin_jump from code standin_jump_code on, so
* one step between neighbouring codes is standin_step - standin_jump.

.subckt rx_sampler inp vref clk cal trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

.model track sw vt=0.9 vh=0.01 ron=100 roff=1e12

* code and decision input
Bcode code vss V = (v(trim0) > v(vdd)/2 ? 1 : 0) + (v(trim1) > v(vdd)/2 ? 2 : 0)
+ + (v(trim2) > v(vdd)/2 ? 4 : 0) + (v(trim3) > v(vdd)/2 ? 8 : 0)
+ + (v(trim4) > v(vdd)/2 ? 16 : 0) + (v(trim5) > v(vdd)/2 ? 32 : 0)
Bdiff diff vss V = ({standin_dead} > 0.5) ? -1 : ((v(cal) > v(vdd)/2 ? v(vref) : v(inp))
+ - v(vref) - {standin_offset} + {standin_step}*(v(code) - 32)
+ - (v(code) > {standin_jump_code} - 0.5 ? {standin_jump} : 0))
Rclk clk vss 1meg

* clocked hold and outputs
Bdec dec  vss V = v(diff) > 0 ? v(vdd) : 0
Strk dec  hold clk vss track
Chold hold vss 10f
Bq   q    vss V = v(hold) > v(vdd)/2 ? v(vdd) : 0
Bqb  qb   vss V = v(hold) > v(vdd)/2 ? 0 : v(vdd)

.ends rx_sampler
