model sampler deck: threshold per code and aperture
* ---------------------------------------------------------------------------
* sampler.sp    sampler threshold per code and aperture
* ---------------------------------------------------------------------------

* corner and cells, then the sampler instances and their codes, written by
* the model bench because the trim width follows the subcircuit
.include model_setup.spice
.include sampler_dut.spice

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------

Vsup   vdd   0 {vdd}
Vmid   mid   0 {vdd/2}
Rref   mid   vref 500
Xcap   vref  0 rx_vrefcap

* ---------------------------------------------------------------------------
* Data input, a level or a step, through 51 ohm
* ---------------------------------------------------------------------------

Vofs   inl   mid   dc 0
Vstep  inx   inl   PULSE(0 0 0.2n 20p 20p 10n 20n)
Rin    inx   inp   51
Vcal   cal   0 0

* ---------------------------------------------------------------------------
* Clock through a phase buffer, the DLL's 125 ohm and edge
* ---------------------------------------------------------------------------

Vclk   clks  0 PULSE(0 {vdd} 0.5n 80p 80p 0.92n 2n)
Rclk   clks  ckin 125
Xbuf   ckin  ck vdd 0 rx_clkbuf

* demux input copies on the outputs
Cq     q     0 5f
Cqb    qb    0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vd = @vsup[dc]
let vh = vd/2

* Every run decides twice, at the source edges at 0.5 and 2.5 ns, and the
* second decision is read at 4.4 ns, just before the third edge. The first
* decision after the operating point sits a code-dependent amount away from
* later ones, and at ss q crosses up to 1 ns after the buffered edge. A
* read that finds q and qb short of the rails, or a transient that stops
* early, fails the deck.
let period = 2e-9
let read_at = 4.4e-9
let unread = 0

* ---------------------------------------------------------------------------
* Threshold of each listed code
* ---------------------------------------------------------------------------

* The window is wider than the trim range with the largest offset the
* mismatch bench allows. Eight trim sources are set, and those beyond the
* sampler's width drive nothing.
let codes = vector(3)
let codes[0] = code_low
let codes[1] = code_mid
let codes[2] = code_high
let found_mv = vector(3)
let index = 0
while index < 3
  let code = codes[index]
  let rest = code
  let bit = 0
  while bit < 8
    let level = vd*(rest - 2*floor(rest/2))
    alter vt$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  let lo = -0.2
  let hi = 0.2
  let step = 0
  while step < 12
    let probe = (lo + hi)/2
    alter vofs dc = $&probe
    tran 2p 4.4n
    let last = length(v(q)) - 1
    let split = abs(v(q)[last] - v(qb)[last])
    if split < 0.8*vd
      let unread = unread + 1
      echo "sampler.sp error: code $&code at $&probe V left q and qb $&split V apart"
    end
    if time[last] < read_at - 1e-12
      let unread = unread + 1
      echo "sampler.sp error: code $&code at $&probe V stopped before the read"
    end
    if v(q)[last] > v(qb)[last]
      let hi = probe
    else
      let lo = probe
    end
    destroy all
    let step = step + 1
  end
  let found = (lo + hi)*500
  let found_mv[index] = found
  echo "sampler_threshold_mv $&code = $&found"
  let index = index + 1
end

* ---------------------------------------------------------------------------
* Aperture
* ---------------------------------------------------------------------------

* A step from below to above the mid-code threshold flips the second
* decision when the share of the aperture after it equals
* below/(below + above). The step time is found for three shares and timed
* at inp against the second buffered edge. It is printed from the start of
* the second period. The last code set above is the high one, so the mid
* code is set again.
let rest = code_mid
let bit = 0
while bit < 8
  let level = vd*(rest - 2*floor(rest/2))
  alter vt$&bit dc = $&level
  let rest = floor(rest/2)
  let bit = bit + 1
end

let swing = 0.04
let shares = vector(3)
let shares[0] = 0.2
let shares[1] = 0.5
let shares[2] = 0.8
let centre = found_mv[1]/1000
alter vofs dc = $&centre
let index = 0
while index < 3
  let below = -swing*shares[index]
  let above = swing*(1 - shares[index])
  let early = period + 0.25e-9
  let late = period + 0.95e-9
  let step = 0
  while step < 10
    let probe = (early + late)/2
    alter @vstep[pulse] = [ $&below $&above $&probe 20p 20p 10n 20n ]
    tran 2p 4.4n
    let last = length(v(q)) - 1
    let split = abs(v(q)[last] - v(qb)[last])
    if split < 0.8*vd
      let unread = unread + 1
      echo "sampler.sp error: step at $&probe s left q and qb $&split V apart"
    end
    if time[last] < read_at - 1e-12
      let unread = unread + 1
      echo "sampler.sp error: step at $&probe s stopped before the read"
    end
    if v(q)[last] > v(qb)[last]
      let early = probe
    else
      let late = probe
    end
    destroy all
    let step = step + 1
  end
  let probe = (early + late)/2
  alter @vstep[pulse] = [ $&below $&above $&probe 20p 20p 10n 20n ]
  tran 1p 4.4n
  let level = vh + centre + (above + below)/2
  let tin = -1
  let tck = -1
  meas tran tin when v(inp)=$&level cross=1
  meas tran tck when v(ck)=$&vh rise=2
  if tin < 0
    let unread = unread + 1
    echo "sampler.sp error: inp never crossed $&level V"
  end
  if tck < 0
    let unread = unread + 1
    echo "sampler.sp error: the second buffered edge was not found"
  end
  let lag_ps = (tin - tck)*1e12
  let probe_ps = (probe - period)*1e12
  echo "sampler_step_ps $&index = $&lag_ps"
  echo "sampler_step_at_ps $&index = $&probe_ps"
  destroy all
  let index = index + 1
end

if unread > 0
  echo "sampler.sp error: $&unread runs gave no settled decision"
else
  echo "sampler_deck_done = 1"
end
.endc

.end
