tx_clkdiv block deck
* ---------------------------------------------------------------------------
* tx_clkdiv.sp    word clock phase over twenty reset releases
* ---------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0

* ---------------------------------------------------------------------------
* Phases, 40 ps edges through 150 ohm
* ---------------------------------------------------------------------------
Vck0   sck0   0 PULSE(0 {vdd} 0  40p 40p 960p 2n)
Vck180 sck180 0 PULSE(0 {vdd} 1n 40p 40p 960p 2n)
Rck0   sck0   ick0   150
Rck180 sck180 ick180 150

* pin ammeters
Vick0   ick0   ck0   0
Vick180 ick180 ck180 0
Virst   irst   rstb  0

* ---------------------------------------------------------------------------
* Reset, released twenty times
* ---------------------------------------------------------------------------
* A 14.1 ns cycle moves each release 100 ps later against ck0, so twenty
* releases cover one period. The eleventh lands on the ck180 edge that the
* first synchroniser flop samples. Reset is held low 3.1 ns each cycle.
Vrst srst 0 PULSE(0 {vdd} 2n 40p 40p 10.96n 14.1n)
Rrst srst irst 500

* ---------------------------------------------------------------------------
* Divider with two lanes and the logic on clk250
* ---------------------------------------------------------------------------
Xdut ck0 ck180 rstb clk250 vdd vss tx_clkdiv
Cload clk250 0 100f

.tran 20p 286n

.control
set num_threads=1
run

* ---------------------------------------------------------------------------
* References
* ---------------------------------------------------------------------------
* A failed meas keeps its old value, so every measure is preset to -1e30 and
* checked. A failed measure on which the slip count rests counts as a slip,
* and a figure whose measures failed stays at -1e30 and is not printed.
let clkdiv_delay_ps        = -1e30
let clk250_phase_spread_ps = -1e30
let clk250_phase_slips     = -1e30
let clk250_rise_ps         = -1e30
let clk250_fall_ps         = -1e30
let clk250_duty_pct        = -1e30
let clkdiv_ck0_cin_ff      = -1e30
let clkdiv_ck180_cin_ff    = -1e30
let clkdiv_rstb_cin_ff     = -1e30
let slips = 0
let lost  = 0

let vsup   = -1e30
let tck    = -1e30
let tck180 = -1e30
meas tran vsup find v(vdd) at=1n
let vmid = vsup/2
let v20  = 0.2*vsup
let v80  = 0.8*vsup
meas tran tck    when v(ck0)=$&vmid rise=1
meas tran tck180 when v(ck180)=$&vmid rise=1
if vsup lt -1e29 | tck lt -1e29 | tck180 lt -1e29
  let slips = slips + 1
  let lost  = 1
  echo reference edges not found
end

* ---------------------------------------------------------------------------
* First clk250 edge after each release
* ---------------------------------------------------------------------------
* The latency is counted in ck180 edges from the release to the first clk250
* edge. The design takes two, one for each synchroniser flop, and the toggle
* then fires on the ck0 edge 1 ns after the second. A release within 50 ps
* of a ck180 edge may be taken by either edge, so it passes when two edges
* are counted from some point up to 50 ps either side of it. Any other
* latency or a failed measure counts as a slip.
let phases  = vector(20)
let periods = vector(20)
let faults  = 0*phases
let idx = 0
while idx lt 20
  let tfrom = 2n + 14.1n*idx
  let tto   = tfrom + 10.9n
  let tr      = -1e30
  let tfirst  = -1e30
  let tsecond = -1e30
  meas tran tr      when v(rstb)=$&vmid   rise=1 from=$&tfrom to=$&tto
  meas tran tfirst  when v(clk250)=$&vmid rise=1 from=$&tfrom to=$&tto
  meas tran tsecond when v(clk250)=$&vmid rise=2 from=$&tfrom to=$&tto
  if tr lt -1e29 | tfirst lt -1e29 | tsecond lt -1e29
    let slips = slips + 1
    let lost  = 1
    let faults[idx] = 1
    echo release $&idx edges not found
  else
    let lag = tfirst - tck
    let phases[idx]  = lag - 2n*floor(lag/2n)
    let periods[idx] = tsecond - tfirst
    let last    = floor((tfirst-tck180)/2n)
    let latency = last - ceil((tr-tck180)/2n) + 1
    let most    = last - ceil((tr-50p-tck180)/2n) + 1
    let least   = last - ceil((tr+50p-tck180)/2n) + 1
    if least gt 2 | most lt 2
      let slips = slips + 1
      let faults[idx] = 1
    end
    let offset_ps = ((tr-tck180) - 2n*floor((tr-tck180)/2n))*1e12
    let phase_ps  = phases[idx]*1e12
    echo release $&idx at $&offset_ps ps after ck180 latency $&latency edges phase $&phase_ps ps
  end
  let idx = idx + 1
end

* ---------------------------------------------------------------------------
* Phase of the first clk250 edge
* ---------------------------------------------------------------------------
* The phase is the lag behind the last rising ck0 edge. A lag over 1 ns
* (the edge follows ck180), a phase off the first release by more than
* 250 ps, or a first period other than 4 ns counts as a slip.
let phmax = phases[0]
let phmin = phases[0]
let idx = 0
while idx lt 20
  if faults[idx] eq 0
    if phases[idx] gt 1n
      let slips = slips + 1
    else
      if abs(phases[idx] - phases[0]) gt 0.25n
        let slips = slips + 1
      else
        if abs(periods[idx] - 4n) gt 0.05n
          let slips = slips + 1
        end
      end
    end
  end
  if phases[idx] gt phmax
    let phmax = phases[idx]
  end
  if phases[idx] lt phmin
    let phmin = phases[idx]
  end
  let idx = idx + 1
end

let clk250_phase_slips = slips
if lost eq 0
  let clkdiv_delay_ps        = phases[0]*1e12
  let clk250_phase_spread_ps = (phmax - phmin)*1e12
end

* ---------------------------------------------------------------------------
* Edges at 100 fF, duty and pin charge
* ---------------------------------------------------------------------------
let trise  = -1e30
let tfall  = -1e30
let thigh  = -1e30
let qck0   = -1e30
let qck180 = -1e30
let qrst   = -1e30
meas tran trise trig v(clk250) val=$&v20  rise=2 targ v(clk250) val=$&v80  rise=2
meas tran tfall trig v(clk250) val=$&v80  fall=2 targ v(clk250) val=$&v20  fall=2
meas tran thigh trig v(clk250) val=$&vmid rise=2 targ v(clk250) val=$&vmid fall=2
meas tran qck0   integ i(Vick0)   from=9.9n  to=10.6n
meas tran qck180 integ i(Vick180) from=10.9n to=11.6n
meas tran qrst   integ i(Virst)   from=1.9n  to=2.6n

if trise gt -1e29 & tfall gt -1e29 & thigh gt -1e29
  let clk250_rise_ps  = trise*1e12
  let clk250_fall_ps  = tfall*1e12
  let clk250_duty_pct = thigh/4n*100
end
if vsup gt -1e29 & qck0 gt -1e29 & qck180 gt -1e29 & qrst gt -1e29
  let clkdiv_ck0_cin_ff   = qck0*1e15/vsup
  let clkdiv_ck180_cin_ff = qck180*1e15/vsup
  let clkdiv_rstb_cin_ff  = qrst*1e15/vsup
end

foreach figure clkdiv_delay_ps clk250_phase_spread_ps clk250_phase_slips clk250_rise_ps clk250_fall_ps clk250_duty_pct clkdiv_ck0_cin_ff clkdiv_ck180_cin_ff clkdiv_rstb_cin_ff
  if $figure lt -1e29
    echo $figure not measured
  else
    print $figure
  end
end
.endc

.end
