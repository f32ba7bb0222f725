rx_sampler drawn deck: decision time at 10 mV about the mid-code threshold
* ---------------------------------------------------------------------------
* rx_sampler_drawn.sp    drawn sampler decision time at 10 mV
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------

* cref has the value of rx_vrefcap at the low corner. The decap is not a
* cell of the sampler's own configuration, so it is a bench element here.
vsup     vdd   0     {vdd}
vmid     mid   0     {vdd/2}
rref     mid   vref  500
cref     vref  0     5.8p

* ---------------------------------------------------------------------------
* Data input
* ---------------------------------------------------------------------------

* vofs is set by the threshold search. vsq sets q with 30 mV at the first
* decision, so that a first decision off by a few mV cannot leave qb high,
* and then alternates between 10 mV below and above vofs in mid precharge.
vofs     ofs   mid   dc 0
vsq      inx   ofs   pwl(0 0.03 1.6n 0.03 1.63n -0.01 3.6n -0.01 3.63n 0.01 5.6n 0.01 5.63n -0.01)
rin      inx   inp   51

* ---------------------------------------------------------------------------
* Clock, controls and loads
* ---------------------------------------------------------------------------

* 500 MHz with 40 ps edges through 100 ohm
vclk     clkx  0     pulse(0 {vdd} 0.3n 40p 40p 0.96n 2n)
rclk     clkx  clk   100

* cal low, trim code 64
vcal     cal   0     0
vt0      t0    0     0
vt1      t1    0     0
vt2      t2    0     0
vt3      t3    0     0
vt4      t4    0     0
vt5      t5    0     0
vt6      t6    0     {vdd}

xdut     inp vref clk cal t0 t1 t2 t3 t4 t5 t6 q qb vdd 0 rx_sampler

* demux input copies
cq       q     0     5f
cqb      qb    0     5f

.control
set num_threads=1
let vd = @vsup[dc]
let vh = vd/2

* ---------------------------------------------------------------------------
* Mid-code threshold
* ---------------------------------------------------------------------------

* The second decision of each run is read just before the third clock
* edge, at 10 mV below vofs, because the first decision after the
* operating point sits a few mV away from every later one. The window
* holds thresholds from -200 to +200 mV, so a large offset still gets its
* decision time, and fifteen halvings leave 0.012 mV.
let lo = -0.19
let hi = 0.21
let step = 0
while step < 15
  let probe = (lo + hi)/2
  alter vofs dc = $&probe
  tran 5p 4.25n
  let last = length(v(q)) - 1
  if v(q)[last] > v(qb)[last]
    let hi = probe
  else
    let lo = probe
  end
  destroy all
  let step = step + 1
end
let found = (lo + hi)/2

* A search that ends on the window's edge has not found the threshold, and
* the decision times would be taken at the wrong overdrive.
if found < -0.1899
  echo "error: threshold search clipped at the low end"
  quit 1
end
if found > 0.2099
  echo "error: threshold search clipped at the high end"
  quit 1
end
let centre = found - 0.01
let decision_threshold_mv = centre*1000
echo "decision_threshold_mv = $&decision_threshold_mv"

* ---------------------------------------------------------------------------
* Decision time at 10 mV about the threshold
* ---------------------------------------------------------------------------

* Decisions at the third and fourth clock edges, 10 mV above and then
* 10 mV below the threshold, each after a decision the other way. A failed
* measure keeps its old value, and the rising edge it finds may belong to
* an earlier decision, so each timed output must be low with its partner
* high when its edge starts, and high with its partner low just before
* the next edge.
alter vofs dc = $&centre
tran 1p 8.25n
let dpos = -1
let dneg = -1
meas tran dpos trig v(clk) val=$&vh rise=3 targ v(q)  val=$&vh rise=1 td=4.3n
meas tran dneg trig v(clk) val=$&vh rise=4 targ v(qb) val=$&vh rise=1 td=6.3n

let failed = 0
let edge = 3
while edge < 5
  if edge eq 3
    set rising = q
    set falling = qb
    let delay = dpos
  else
    set rising = qb
    set falling = q
    let delay = dneg
  end
  let start = 0.3e-9 + (edge - 1)*2e-9
  let settled = start + 1.9e-9
  let before = (time ge (start - 0.1e-9))*(time le start)
  let after = (time ge settled)*(time le (settled + 0.05e-9))
  let held = 0
  let decided = 0
  if vecmax(before) > 0.5
    let rising_peak = vecmax(v($rising)*before)
    let falling_dip = vecmin(v($falling)*before + 2*vd*(1 - before))
    if rising_peak < vh
      if falling_dip > vh
        let held = 1
      end
    end
  end
  if vecmax(after) > 0.5
    let rising_dip = vecmin(v($rising)*after + 2*vd*(1 - after))
    let falling_peak = vecmax(v($falling)*after)
    if rising_dip > vh
      if falling_peak < vh
        if delay > 0
          let decided = 1
        end
      end
    end
  end
  if held < 1
    echo "error: decision at clock edge $&edge not timed, $rising was not low with $falling high when the edge started"
    let failed = failed + 1
  else
    if decided < 1
      echo "error: decision at clock edge $&edge failed, $rising did not rise and stay high with $falling low before the next edge"
      let failed = failed + 1
    end
  end
  let edge = edge + 1
end
if failed > 0
  quit 1
end

let decision_neg_ps = dneg*1e12
let decision_pos_ps = dpos*1e12
let decision_10mv_ps = decision_pos_ps
if decision_neg_ps > decision_10mv_ps
  let decision_10mv_ps = decision_neg_ps
end
echo "decision_neg_ps = $&decision_neg_ps"
echo "decision_pos_ps = $&decision_pos_ps"
echo "decision_10mv_ps = $&decision_10mv_ps"
.endc

.end
