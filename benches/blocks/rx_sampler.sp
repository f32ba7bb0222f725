rx_sampler block deck: decision time, trim, input load and energy
* ---------------------------------------------------------------------------
* rx_sampler.sp    sampler decision time, trim and loads
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------

vsup     vdd   0     {vdd}
vmid     mid   0     {vdd/2}
rref     mid   vref  500
xcap     vref  0     rx_vrefcap

* ---------------------------------------------------------------------------
* Data input
* ---------------------------------------------------------------------------

* vofs is moved by the threshold search. vsq adds +10 mV for the first
* decision and then toggles by 20 mV in mid precharge.
vofs     ofs   mid   dc 0
vsq      inx   ofs   pulse(0.01 -0.01 1.6n 30p 30p 1.97n 4n)
rin      inx   inp   51

* ---------------------------------------------------------------------------
* Clock, controls and loads
* ---------------------------------------------------------------------------

vclk     clkx  0     pulse(0 {vdd} 0.3n 40p 40p 0.96n 2n)
rclk     clkx  clk   100
vcal     cal   0     0
vt0      t0    0     0
vt1      t1    0     0
vt2      t2    0     0
vt3      t3    0     0
vt4      t4    0     0
vt5      t5    0     0

xdut     inp vref clk cal t0 t1 t2 t3 t4 t5 q qb vdd 0 rx_sampler

* demux input copies
cq       q     0     5f
cqb      qb    0     5f

.control
set num_threads=1
let vd = @vsup[dc]
let vh = vd/2
let cin = vector(2)

* ---------------------------------------------------------------------------
* Threshold per code
* ---------------------------------------------------------------------------

* The second decision of each run is the one read, at -10 mV from vofs.
* The first decision after the operating point sits up to 6 mV and a
* code-dependent amount away from every later one, because the trim bias
* has not yet seen a clock edge. Code 0 is searched over the whole window
* and code 1 from 7 mV below to 1.5 mV above the previous threshold. Every
* later code is searched within 1 mV of the previous threshold less the
* previous step, and a search that ends on that window's edge is run again
* in the wide window, where an edge counts as clipped.
let th = vector(64)
let clipped = 0
let code = 0
let lo = -0.10
let hi = 0.20
let steps = 14
let wide = 1
let last_step = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = vd*(rest - 2*floor(rest/2))
    alter vt$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  let searching = 1
  while searching > 0
    let floor_probe = lo
    let ceiling_probe = hi
    let step = 0
    while step < steps
      let probe = (lo + hi)/2
      alter vofs dc = $&probe
      tran 5p 3.2n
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
    let at_edge = 0
    if found < floor_probe + 0.05e-3
      let at_edge = 1
    end
    if found > ceiling_probe - 0.05e-3
      let at_edge = 1
    end
    let searching = 0
    if at_edge > 0
      if wide > 0
        let clipped = clipped + 1
      else
        let lo = previous - 7e-3
        let hi = previous + 1.5e-3
        let steps = 9
        let wide = 1
        let searching = 1
      end
    end
  end
  let th[code] = (found - 0.01)*1000
  if code > 0
    let last_step = previous - found
  end
  let previous = found
  if code > 0
    let lo = found - last_step - 1e-3
    let hi = found - last_step + 1e-3
    let steps = 7
    let wide = 0
  else
    let lo = found - 7e-3
    let hi = found + 1.5e-3
    let steps = 9
    let wide = 1
  end
  let code = code + 1
end

* range against the mid code, largest and smallest step
let range_low  = th[0] - th[32]
let range_high = th[32] - th[63]
let trim_range_mv = range_low
if range_high < range_low
  let trim_range_mv = range_high
end
let trim_step_mv = 0
let trim_step_min_mv = 1000
let trim_reversals = 0
let code = 0
while code < 63
  let delta = th[code] - th[code+1]
  if delta > trim_step_mv
    let trim_step_mv = delta
  end
  if delta < trim_step_min_mv
    let trim_step_min_mv = delta
  end
  if delta <= 0
    let trim_reversals = trim_reversals + 1
  end
  let code = code + 1
end

* A clipped search means the threshold lies outside the window, so the
* range and step are not known and are printed as failing values.
if clipped > 0
  let trim_range_mv = 0
  let trim_step_mv = 1000
end
let sampler_mid_code_offset_mv = th[32]
print th
echo "trim_range_mv = $&trim_range_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_reversals = $&trim_reversals"
echo "trim_clipped_searches = $&clipped"
echo "sampler_mid_code_offset_mv = $&sampler_mid_code_offset_mv"

* ---------------------------------------------------------------------------
* Decision time at 10 mV about the mid-code threshold
* ---------------------------------------------------------------------------

let level = vd
alter vt5 dc = $&level
let level = 0
alter vt0 dc = $&level
alter vt1 dc = $&level
alter vt2 dc = $&level
alter vt3 dc = $&level
alter vt4 dc = $&level
let centre = th[32]/1000
alter vofs dc = $&centre
tran 1p 7.3n
meas tran dneg1 trig v(clk) val=$&vh rise=2 targ v(qb) val=$&vh rise=1 td=2.2n
meas tran dpos  trig v(clk) val=$&vh rise=3 targ v(q)  val=$&vh rise=1 td=4.2n
meas tran dneg2 trig v(clk) val=$&vh rise=4 targ v(qb) val=$&vh rise=1 td=6.2n
meas tran qrise trig v(q) val=0.36 rise=1 td=4.2n targ v(q) val=1.44 rise=1 td=4.2n
meas tran isup integ i(vsup) from=2.2n to=6.2n
meas tran iclk integ i(vclk) from=2.2n to=3.2n
let dneg = dneg1
if dneg2 > dneg
  let dneg = dneg2
end
let sampler_decision_ps = dpos*1e12
if dneg*1e12 > sampler_decision_ps
  let sampler_decision_ps = dneg*1e12
end
let sampler_decision_pos_ps = dpos*1e12
let sampler_decision_neg_ps = dneg*1e12
let sampler_q_rise_ps = qrise*1e12*1.8/vd
let sampler_energy_fj = -isup*vd/2*1e15
let sampler_clk_cin_ff = -iclk/vd*1e15
echo "sampler_decision_ps = $&sampler_decision_ps"
echo "sampler_decision_pos_ps = $&sampler_decision_pos_ps"
echo "sampler_decision_neg_ps = $&sampler_decision_neg_ps"
echo "sampler_q_rise_ps = $&sampler_q_rise_ps"
echo "sampler_energy_fj = $&sampler_energy_fj"
echo "sampler_clk_cin_ff = $&sampler_clk_cin_ff"
destroy all

* ---------------------------------------------------------------------------
* Input load at inp, precharge and evaluate
* ---------------------------------------------------------------------------

* The load is taken on the sampler itself at code 32, with inp and vref
* both at vdd/2 and vref held by vmid through 1 mohm. A second sampler kept
* for the load alone would double the device count of every transient above.
alter rref = 1e-3
alter vsq dc = 0
alter vofs dc = 0
alter vofs acmag = 1
alter vclk dc = 0
ac lin 1 100meg 100meg
let iin = vofs#branch
let cin[0] = abs(imag(iin))/6.283185e8*1e15
alter vclk dc = $&vd
ac lin 1 100meg 100meg
let iin = vofs#branch
let cin[1] = abs(imag(iin))/6.283185e8*1e15
let sampler_cin_ff = cin[0]
if cin[1] > cin[0]
  let sampler_cin_ff = cin[1]
end
let sampler_cin_precharge_ff = cin[0]
let sampler_cin_evaluate_ff = cin[1]
echo "sampler_cin_precharge_ff = $&sampler_cin_precharge_ff"
echo "sampler_cin_evaluate_ff = $&sampler_cin_evaluate_ff"
echo "sampler_cin_ff = $&sampler_cin_ff"
.endc

.end
