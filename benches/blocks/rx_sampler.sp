rx_sampler block deck: decision time, trim, input load and energy
* ---------------------------------------------------------------------------
* rx_sampler.sp    sampler decision time, trim and loads
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------

* cref has the value of rx_vrefcap at the low corner. It is a bench element
* so that the deck also runs where the sampler is the only cell.
vsup     vdd   0     {vdd}
vmid     mid   0     {vdd/2}
rref     mid   vref  500
cref     vref  0     5.8p

* ---------------------------------------------------------------------------
* Data input
* ---------------------------------------------------------------------------

* A servo finds the threshold after a decision of one. Every other clock
* edge decides with the input 30 mV up, and on the edges between acc steps
* against the decision: 4 mV a step to 40 ns, while gt settles, 1 mV to
* 64 ns, 0.25 mV to 88 ns and 0.05 mV to 120.4 ns, when it is frozen.
* vpat then moves the input 10 mV below and above in mid precharge for
* the timed decisions, and holds it 10 mV above for 60 ns and 10 mV below
* for 60 ns for the settled ones.
vofs     ofs    0    dc 0
vgain    gain   0    pwl(0 0 1n 0 1.05n 3.08u 40n 3.08u 40.05n 0.77u 64n 0.77u 64.05n 0.192u
+                        88n 0.192u 88.05n 0.0385u 120.4n 0.0385u 120.45n 0)
vgate    gate   0    pulse(0 1 3.0n 10p 10p 1.3n 4n)
vforce   force  0    pulse(0 0.03 3.43n 30p 30p 1.97n 4n)
vpat     pat    0    pwl(0 0 121.4n 0 121.43n -0.01 123.4n -0.01 123.43n 0.01 125.4n 0.01
+                        125.43n -0.01 127.4n -0.01 127.43n 0.01 187.4n 0.01 187.43n -0.01)
bservo   acc    0    i = v(gain)*v(gate)*(2*v(q)/{vdd} - 1)
cservo   acc    0    1p
rservo   acc    0    1e12
bsrv     srv    0    v = v(ofs) + v(acc)
bqread   qread  0    v = v(q)*v(gate)
binx     inx    0    v = v(mid) + v(srv) + v(force)*(time < 121.4e-9) + v(pat)
rin      inx   inp   51

* ---------------------------------------------------------------------------
* Clock, controls and loads
* ---------------------------------------------------------------------------

vclk     clkx  0     pulse(0 {vdd} 0.1n 40p 40p 0.96n 2n)
rclk     clkx  clk   100
vcal     cal   0     0
vt0      t0    0     0
vt1      t1    0     0
vt2      t2    0     0
vt3      t3    0     0
vt4      t4    0     0
vt5      t5    0     0
vt6      t6    0     0

xdut     inp vref clk cal t0 t1 t2 t3 t4 t5 t6 q qb vdd 0 rx_sampler

* demux input copies
cq       q     0     5f
cqb      qb    0     5f

* At tt and 125 C the operating point at code 33 once came out with the
* ladder's top node at 414 V, so the ladder's top node and gt start near
* mid-rail.
.nodeset v(xdut.m6)=0.9 v(xdut.gt)=0.9

.control
set num_threads=1
let vd = @vsup[dc]
let vh = vd/2
let cin = vector(2)
let failed = 0
let missed = 0

* ---------------------------------------------------------------------------
* Trim voltage per code
* ---------------------------------------------------------------------------

* The trim moves the reference gate gn, which carries no DC current, so an
* operating point per code gives the trim voltage gn - vref of all 128
* codes at no transient cost.
let dac = vector(128)
let code = 0
while code < 128
  let rest = code
  let bit = 0
  while bit < 7
    let level = vd*(rest - 2*floor(rest/2))
    alter vt$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let dac[code] = (v(xdut.gn) - v(vref))*1000
  destroy all
  if abs(dac[code]) > 200
    let bad_mv = dac[code]
    echo "error: trim voltage at code $&code out of range, $&bad_mv mV"
    let failed = failed + 1
  end
  let code = code + 1
end

* ---------------------------------------------------------------------------
* Threshold at every sixteenth code
* ---------------------------------------------------------------------------

* Each decision's kick leaves gt some mV from its DC level, and gt settles
* through its divider and decoupling over tens of ns, so a threshold is
* only known after that many decisions. Each code is searched in one
* transient by the servo, which starts at the code's trim voltage plus the
* offset found at the code before. A decision that follows the one before
* it would trap a servo that reads every edge in long excursions, so the
* servo reads only decisions that follow a forced one, and only from q.
* The threshold is its mean input over the last 16 ns, where its
* decisions must alternate. A search whose decisions still go one way there is run
* once more from where it ended, and counts as clipped if it fails again.

* Codes 0, 64 and 127 are timed in their search runs once the servo is
* frozen. Clock edges 62 and 64 are timed on qb (10 mV below) and edge 63
* on q (10 mV above), each after a decision the other way. A failed
* measure keeps its old value, and the rising edge it finds may belong to
* an earlier decision, so every timed output must be low with its partner
* high when its edge starts, and high with its partner low just before
* the next edge. A decision that fails either check is reported, and so
* is a code whose search clipped, and their figures are not printed, so
* their rows fail. The deck still prints the figures of every other code
* and row, because one missed decision says nothing of them.

* The servo's decisions alternate, so a threshold that follows the
* decisions themselves would not show in the searches. The code-64 run
* therefore goes on to hold the input 10 mV above the frozen threshold for
* 30 decisions and 10 mV below it for 30, and decisions 20 to 30 of each
* are read. Every one that goes the wrong way is counted.
let searched = vector(9)
let searched[0] = 0
let searched[1] = 16
let searched[2] = 32
let searched[3] = 48
let searched[4] = 64
let searched[5] = 80
let searched[6] = 96
let searched[7] = 112
let searched[8] = 127
let th = vector(128)*0
let offset = vector(9)*0
let servo = vector(4)
let clipped_at = vector(128)*0
let clipped = 0
let searches = 0
let decision = vector(3)*0 - 1
let decision_pos = decision
let decision_neg = decision
let timing = vector(6)*0
let qrise = -1
let isup = 1
let iclk = 1
let settled_errors = 0
let settled_read = 0
let settled_run = 0
let index = 0
while index < 9
  let code = searched[index]
  let rest = code
  let bit = 0
  while bit < 7
    let level = vd*(rest - 2*floor(rest/2))
    alter vt$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  let group = -1
  if code eq 0
    let group = 0
  end
  if code eq 64
    let group = 1
  end
  if code eq 127
    let group = 2
  end
  let start_level = dac[code]/1000
  if index > 0
    let start_level = (dac[code] + offset[index-1])/1000
  end
  let tries = 0
  let searching = 1
  while searching > 0
    alter vofs dc = $&start_level
    if group < 0
      tran 5p 120.4n
    end
    if group eq 0
      tran 5p 128.1n
    end
    if group eq 1
      tran 5p 247.5n
    end
    if group eq 2
      tran 5p 128.1n
    end
    let mean_in = -1
    let mean_q = -1
    let mean_gate = -1
    let end_in = -1
    meas tran mean_in avg v(srv) from=104n to=120n
    meas tran mean_q avg v(qread) from=104n to=120n
    meas tran mean_gate avg v(gate) from=104n to=120n
    meas tran end_in find v(srv) at=120.35n
    let servo[0] = mean_in
    let servo[1] = mean_q
    let servo[2] = mean_gate
    let servo[3] = end_in
    if servo[0] < -0.5
      echo "error: servo mean at code $&code not read"
      let failed = failed + 1
    end
    if servo[1] < -0.5
      echo "error: servo decisions at code $&code not read"
      let failed = failed + 1
    end
    if servo[2] < -0.5
      echo "error: servo gate at code $&code not read"
      let failed = failed + 1
    end
    if servo[3] < -0.5
      echo "error: servo end at code $&code not read"
      let failed = failed + 1
    end
    let searches = searches + 1
    let tries = tries + 1
    let searching = 0
    let balance = abs(2*servo[1]/vd - servo[2])
    let settled_servo = 1
    if balance > 0.6*servo[2]
      let settled_servo = 0
      if tries < 2
        let start_level = servo[3]
        let searching = 1
      else
        let clipped = clipped + 1
        let clipped_at[code] = 1
      end
    end

    * timed decisions
    if group >= 0
      if settled_servo > 0
        let worst_pos = 0
        let worst_neg = 0
        let bad = 0
        let edge = 62
        while edge < 65
          let parity = edge - 2*floor(edge/2)
          if parity > 0
            set rising = q
            set falling = qb
          else
            set rising = qb
            set falling = q
          end
          let start = 0.1e-9 + (edge - 1)*2e-9
          let settled = start + 1.9e-9
          let delay = -1
          meas tran delay trig v(clk) val=$&vh rise=$&edge targ v($rising) val=$&vh rise=1 td=$&start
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
            echo "missed: decision at clock edge $&edge, code $&code, not timed, $rising was not low with $falling high when the edge started"
            let bad = bad + 1
          else
            if decided < 1
              echo "missed: decision at clock edge $&edge, code $&code, failed, $rising did not rise and stay high with $falling low before the next edge"
              let bad = bad + 1
            else
              if parity > 0
                if delay > worst_pos
                  let worst_pos = delay
                end
              else
                if delay > worst_neg
                  let worst_neg = delay
                end
              end
            end
          end
          let edge = edge + 1
        end
        let timing[2*group] = -1
        let timing[2*group+1] = -1
        if bad < 1
          let timing[2*group] = worst_pos
          let timing[2*group+1] = worst_neg
        end

        * rise time, energy and clock charge at the mid code
        if group eq 1
          let rise_time = -1
          let supply_charge = 1
          let clock_charge = 1
          meas tran rise_time trig v(q) val=0.36 rise=1 td=124.0n targ v(q) val=1.44 rise=1 td=124.0n
          meas tran supply_charge integ i(vsup) from=122.0n to=126.0n
          meas tran clock_charge integ i(vclk) from=122.0n to=123.0n
          let qrise = rise_time
          let isup = supply_charge
          let iclk = clock_charge
        end

        * settled decisions at the mid code
        if group eq 1
          let settled_run = 1
          let side = 0
          while side < 2
            let k = 20
            while k <= 30
              let read_time = 129.3e-9 + 60e-9*side + 2e-9*(k - 1)
              let qv = -1
              let qbv = -1
              meas tran qv find v(q) at=$&read_time
              meas tran qbv find v(qb) at=$&read_time
              if qv < -0.5
                let failed = failed + 1
                echo "error: settled decision $&k not read"
              end
              let high = 0
              if qv > qbv
                let high = 1
              end
              if side > 0
                let high = 1 - high
              end
              if high < 1
                let settled_errors = settled_errors + 1
              end
              let settled_read = settled_read + 1
              let k = k + 1
            end
            let side = side + 1
          end
        end
      end
    end
    destroy all
  end
  let th[code] = (servo[0])*1000
  let offset[index] = th[code] - dac[code]

  * figures of a timed code
  if group >= 0
    if clipped_at[code] > 0
      echo "missed: decisions at code $&code not timed, its threshold search clipped"
      let missed = missed + 1
    else
      if timing[2*group] > 0
        let decision_pos[group] = timing[2*group]*1e12
        let decision_neg[group] = timing[2*group+1]*1e12
        let decision[group] = decision_pos[group]
        if decision_neg[group] > decision_pos[group]
          let decision[group] = decision_neg[group]
        end
      else
        let missed = missed + 1
      end
    end
  end
  let index = index + 1
end

* ---------------------------------------------------------------------------
* Range, steps and reversals
* ---------------------------------------------------------------------------

* The threshold of every code is its trim voltage plus the comparator's
* offset, taken straight between the two searched codes around it. The
* offset moves with the gates' common mode by a few mV over the whole
* range, so a step is the trim voltage's step plus that slope, and a
* step of the DAC or of the comparator shows at its own code.
let index = 0
while index < 8
  let from = searched[index]
  let to = searched[index+1]
  let code = from
  while code <= to
    let share = (code - from)/(to - from)
    let th[code] = dac[code] + offset[index] + share*(offset[index+1] - offset[index])
    let code = code + 1
  end
  let index = index + 1
end

let range_low  = th[0] - th[64]
let range_high = th[64] - th[127]
let trim_range_mv = range_low
if range_high < range_low
  let trim_range_mv = range_high
end
let trim_step_mv = 0
let trim_step_min_mv = 1000
let trim_reversals = 0
let code = 0
while code < 127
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

* A clipped search means the servo did not settle, so the range and step
* are not known and are printed as failing values.
if clipped > 0
  let trim_range_mv = 0
  let trim_step_mv = 1000
end
let sampler_mid_code_offset_mv = th[64]
let trim_offset_spread_mv = vecmax(offset) - vecmin(offset)
print dac offset
echo "trim_range_mv = $&trim_range_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_reversals = $&trim_reversals"
echo "trim_clipped_searches = $&clipped"
echo "trim_search_runs = $&searches"
echo "trim_offset_spread_mv = $&trim_offset_spread_mv"
echo "sampler_mid_code_offset_mv = $&sampler_mid_code_offset_mv"

* ---------------------------------------------------------------------------
* Decision time at 10 mV about the threshold
* ---------------------------------------------------------------------------

* figures of the decisions that passed their checks
let group = 0
foreach name low mid high
  if decision[group] > 0
    let pos_ps = decision_pos[group]
    let neg_ps = decision_neg[group]
    let worst_ps = decision[group]
    echo "sampler_decision_{$name}_pos_ps = $&pos_ps"
    echo "sampler_decision_{$name}_neg_ps = $&neg_ps"
    echo "sampler_decision_{$name}_ps = $&worst_ps"
  end
  let group = group + 1
end
if missed < 1
  let sampler_decision_ps = vecmax(decision)
  echo "sampler_decision_ps = $&sampler_decision_ps"
else
  echo "missed: $&missed timed decisions failed, sampler_decision_ps not printed"
end

if qrise > 0
  let sampler_q_rise_ps = qrise*1e12*1.8/vd
  echo "sampler_q_rise_ps = $&sampler_q_rise_ps"
else
  echo "error: measure rise_time of q at code 64 failed"
  let failed = failed + 1
end
if isup < 0.5
  let sampler_energy_fj = -isup*vd/2*1e15
  echo "sampler_energy_fj = $&sampler_energy_fj"
else
  echo "error: measure supply_charge at code 64 failed"
  let failed = failed + 1
end
if iclk < 0.5
  let sampler_clk_cin_ff = -iclk/vd*1e15
  echo "sampler_clk_cin_ff = $&sampler_clk_cin_ff"
else
  echo "error: measure clock_charge at code 64 failed"
  let failed = failed + 1
end

* ---------------------------------------------------------------------------
* Settled decisions at the mid code
* ---------------------------------------------------------------------------

if settled_run > 0
  echo "sampler_settled_errors = $&settled_errors"
  echo "sampler_settled_decisions = $&settled_read"
else
  echo "error: settled decisions not run, the mid-code search clipped or its decisions failed"
  let failed = failed + 1
end

* ---------------------------------------------------------------------------
* Input load at inp, precharge and evaluate
* ---------------------------------------------------------------------------

* The load is taken on the sampler itself at code 64, with inp and vref
* both at vdd/2 and vref held by vmid through 1 mohm. A second sampler kept
* for the load alone would double the device count of every transient above.
let level = 0
alter vt0 dc = $&level
alter vt1 dc = $&level
alter vt2 dc = $&level
alter vt3 dc = $&level
alter vt4 dc = $&level
alter vt5 dc = $&level
alter vt6 dc = $&vd
alter rref = 1e-3
alter vofs dc = 0
alter vofs acmag = 1
alter vclk dc = 0
ac lin 1 100meg 100meg
let iin = binx#branch
let cin[0] = abs(imag(iin))/6.283185e8*1e15
alter vclk dc = $&vd
ac lin 1 100meg 100meg
let iin = binx#branch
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

if failed > 0
  quit 1
end
.endc

.end
