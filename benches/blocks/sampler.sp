rx_sampler mismatch deck: trim search and residual offset of one seed
* ---------------------------------------------------------------------------
* sampler.sp    sampler offset before and after trim
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------

* Twelve samplers on one lane's vref draw the trim's DC current together,
* so this one sampler sees the lane's 500 ohm and rx_vrefcap scaled by
* twelve (rx_vrefcap's low-corner 5.8 pF over twelve). The offsets are
* read against mid-rail, so the vref drop of a lane's trimmed samplers is
* in them.
vsup     vdd    0      {vdd}
vmid     mid    0      {vdd/2}
rref     mid    vref   6k
cref     vref   0      0.48p

* ---------------------------------------------------------------------------
* Data input through the pad network
* ---------------------------------------------------------------------------

* The partner's driver (50 ohm) and pad, the trace's DC resistance of
* 48 ohm and the receive pad with its wire. vofs sets the level, which the
* partner holds at 0 V during the search. vsq adds +10 mV for the first
* decision of a run and -10 mV for the second.
vofs     ofs    mid    dc 0
vsq      drv    ofs    pulse(0.01 -0.01 1.4n 30p 30p 1.97n 4n)
rdrv     drv    txpad  50
ctxpad   txpad  0      200f
rtrace   txpad  inp    48
crxpad   inp    0      200f
cwire    inp    0      30f

* ---------------------------------------------------------------------------
* Clock, cal and trim
* ---------------------------------------------------------------------------

vclk     clkx   0      pulse(0 {vdd} 0.1n 40p 40p 0.96n 2n)
rclk     clkx   clk    100
vcal     cals   0      0
rcal     cals   cal    1k
vt0      t0s    0      0
vt1      t1s    0      0
vt2      t2s    0      0
vt3      t3s    0      0
vt4      t4s    0      0
vt5      t5s    0      0
vt6      t6s    0      0
rt0      t0s    t0     1k
rt1      t1s    t1     1k
rt2      t2s    t2     1k
rt3      t3s    t3     1k
rt4      t4s    t4     1k
rt5      t5s    t5     1k
rt6      t6s    t6     1k

xdut     inp vref clk cal t0 t1 t2 t3 t4 t5 t6 q qb vdd 0 rx_sampler

* demux input copies
cq       q      0      5f
cqb      qb     0      5f

.control
set num_threads=1
let vd = @vsup[dc]

* Every run decides twice and the second decision is read 0.2 ns after
* the clock falls, when the SR latch holds whatever the comparator resolved
* while the clock was high. The first decision after the operating point
* sits a code-dependent amount away from later ones.

* ---------------------------------------------------------------------------
* Trim search, cal high
* ---------------------------------------------------------------------------

* q high means the threshold lies below vref, so the bit under test is
* cleared again. The partner holds the pad at 0 V.
let level = vd
alter vcal dc = $&level
let level = -vd/2
alter vofs dc = $&level
let code = 0
let bit = 6
while bit >= 0
  let trial = code + 2^bit
  let rest = trial
  let k = 0
  while k < 7
    let level = vd*(rest - 2*floor(rest/2))
    alter vt$&k dc = $&level
    let rest = floor(rest/2)
    let k = k + 1
  end
  tran 5p 3.3n
  let last = length(v(q)) - 1
  let code = trial
  if v(q)[last] > v(qb)[last]
    let code = trial - 2^bit
  end
  destroy all
  let bit = bit - 1
end
let trim_code = code

* ---------------------------------------------------------------------------
* Thresholds with cal low
* ---------------------------------------------------------------------------

* The found code and code 64 are bisected in twelve steps over thresholds
* of -150 to +150 mV, which resolve 0.07 mV. A threshold on the edge of
* the window is not known, and its figures are printed as failing.
let level = 0
alter vcal dc = $&level
let codes = vector(2)
let codes[0] = trim_code
let codes[1] = 64
let offsets = vector(2)*0
let clipped = vector(2)*0
let pass = 0
while pass < 2
  let rest = codes[pass]
  let k = 0
  while k < 7
    let level = vd*(rest - 2*floor(rest/2))
    alter vt$&k dc = $&level
    let rest = floor(rest/2)
    let k = k + 1
  end
  let lo = -0.14
  let hi = 0.16
  let step = 0
  while step < 12
    let probe = (lo + hi)/2
    alter vofs dc = $&probe
    tran 5p 3.3n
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
  if found < -0.1399
    let clipped[pass] = 1
  end
  if found > 0.1599
    let clipped[pass] = 1
  end
  let offsets[pass] = (found - 0.01)*1000
  let pass = pass + 1
end

* ---------------------------------------------------------------------------
* Trim steps beside the found code
* ---------------------------------------------------------------------------

* The trim moves the reference gate gn, which carries no DC current, so an
* operating point at the found code and at its two neighbours gives the
* steps on each side with this seed's resistor mismatch. The comparator's
* own offset moves by a few hundredths of a mV from one code to the next.
let gate = vector(3)*0
let present = vector(3)*0 + 1
if trim_code < 0.5
  let present[0] = 0
end
if trim_code > 126.5
  let present[2] = 0
end
let pass = 0
while pass < 3
  if present[pass] > 0
    let rest = trim_code + pass - 1
    let k = 0
    while k < 7
      let level = vd*(rest - 2*floor(rest/2))
      alter vt$&k dc = $&level
      let rest = floor(rest/2)
      let k = k + 1
    end
    op
    let gate[pass] = (v(xdut.gn) - v(vref))*1000
    destroy all
  end
  let pass = pass + 1
end

let offset_trimmed_mv = abs(offsets[0])
if clipped[0] > 0
  let offset_trimmed_mv = 1000
end
let offset_trimmed_signed_mv = offsets[0]
let offset_untrimmed_mv = offsets[1]
let offset_search_clipped = clipped[0] + clipped[1]
let trim_code_at_limit = 0
if trim_code < 0.5
  let trim_code_at_limit = 1
end
if trim_code > 126.5
  let trim_code_at_limit = 1
end

* steps on each side of the found code, larger one printed
let trim_step_final_mv = -1000
if present[0] > 0
  let trim_step_below_mv = gate[0] - gate[1]
  echo "trim_step_below_mv = $&trim_step_below_mv"
  let trim_step_final_mv = trim_step_below_mv
end
if present[2] > 0
  let trim_step_above_mv = gate[1] - gate[2]
  echo "trim_step_above_mv = $&trim_step_above_mv"
  if trim_step_above_mv > trim_step_final_mv
    let trim_step_final_mv = trim_step_above_mv
  end
end
if clipped[0] > 0
  let trim_step_final_mv = 1000
end
echo "trim_code = $&trim_code"
echo "trim_code_at_limit = $&trim_code_at_limit"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_signed_mv = $&offset_trimmed_signed_mv"
echo "offset_search_clipped = $&offset_search_clipped"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "trim_step_final_mv = $&trim_step_final_mv"
.endc

.end
