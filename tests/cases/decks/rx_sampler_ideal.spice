* ---------------------------------------------------------------------------
* rx_sampler_ideal.spice    stand-in sampler with known offset and steps
* ---------------------------------------------------------------------------

* Test fixture only. An ideal comparator whose threshold lies
* standin_offset above vref at code 64, moves down by standin_step per
* code and rises by standin_jump from code standin_jump_code on, so one
* step between neighbouring codes is standin_step - standin_jump. While
* cal is high it compares vref with that threshold. q follows the
* decision while clk is high and holds it while clk is low, which is the
* same as a decision at the rising edge for inputs that move only in
* precharge. standin_dead holds q low whatever the input.

.subckt rx_sampler inp vref clk cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd vss

.model track sw vt=0.9 vh=0.01 ron=100 roff=1e12

* code and decision input
Bcode code vss V = (v(trim0) > v(vdd)/2 ? 1 : 0) + (v(trim1) > v(vdd)/2 ? 2 : 0)
+ + (v(trim2) > v(vdd)/2 ? 4 : 0) + (v(trim3) > v(vdd)/2 ? 8 : 0)
+ + (v(trim4) > v(vdd)/2 ? 16 : 0) + (v(trim5) > v(vdd)/2 ? 32 : 0)
+ + (v(trim6) > v(vdd)/2 ? 64 : 0)

* trim voltage on the reference gate, as the real sampler's gn
Bgn  gn   vss V = v(vref) - {standin_step}*(v(code) - 64)
+ + (v(code) > {standin_jump_code} - 0.5 ? {standin_jump} : 0)
Bdiff diff vss V = ({standin_dead} > 0.5) ? -1 : ((v(cal) > v(vdd)/2 ? v(vref) : v(inp))
+ - v(gn) - {standin_offset})
Rclk clk vss 1meg

* clocked hold and outputs
Bdec dec  vss V = v(diff) > 0 ? v(vdd) : 0
Strk dec  hold clk vss track
Chold hold vss 10f
Bq   q    vss V = v(hold) > v(vdd)/2 ? v(vdd) : 0
Bqb  qb   vss V = v(hold) > v(vdd)/2 ? 0 : v(vdd)

.ends rx_sampler
