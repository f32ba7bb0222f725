tx_mux4 block deck
* ---------------------------------------------------------------------------
* tx_mux4.sp    serial edges, UI width and pin loads
* ---------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0

* ---------------------------------------------------------------------------
* Quarter-rate phases, 40 ps edges through 150 ohm
* ---------------------------------------------------------------------------
Vck0   sck0   0 PULSE(0 {vdd} 0    40p 40p 960p 2n)
Vck90  sck90  0 PULSE(0 {vdd} 0.5n 40p 40p 960p 2n)
Vck180 sck180 0 PULSE(0 {vdd} 1n   40p 40p 960p 2n)
Vck270 sck270 0 PULSE(0 {vdd} 1.5n 40p 40p 960p 2n)
Rck0   sck0   ick0  150
Rck90  sck90  ck90  150
Rck180 sck180 ck180 150
Rck270 sck270 ck270 150

* ammeter for the ck0 pin charge
Vick0 ick0 ck0 0

* ---------------------------------------------------------------------------
* Nibble data, flop-like edges 0.8 ns before each window
* ---------------------------------------------------------------------------
* Periods of 2, 4, 8 and 3 nibbles give every pair of neighbouring bits,
* runs of up to eight equal bits and isolated ones and zeros within 48 ns.
Vq0 sq0 0 PULSE(0 {vdd} 1.2n 60p 60p 1.94n 4n)
Vq1 sq1 0 PULSE(0 {vdd} 1.7n 60p 60p 3.94n 8n)
Vq2 sq2 0 PULSE(0 {vdd} 2.2n 60p 60p 7.94n 16n)
Vq3 sq3 0 PULSE(0 {vdd} 2.7n 60p 60p 1.94n 6n)
Rq0 sq0 iq0 500
Rq1 sq1 q1  500
Rq2 sq2 q2  500
Rq3 sq3 q3  500

* ammeter for the q0 pin charge
Viq0 iq0 q0 0

* ---------------------------------------------------------------------------
* Mux and the tx_driver input load
* ---------------------------------------------------------------------------
Xdut q0 q1 q2 q3 ck0 ck90 ck180 ck270 out vdd vss tx_mux4
Cload out 0 10f

.tran 2p 52n

.control
set num_threads=1
run

* thresholds
meas tran vsup find v(vdd) at=1n
let vmid = vsup/2
let v20  = 0.2*vsup
let v80  = 0.8*vsup

* ---------------------------------------------------------------------------
* Expected bits at window centres, from the sources
* ---------------------------------------------------------------------------
* Window j opens at the ck(j mod 4) rising midpoint, 20 ps after its source
* starts. Bits run from 4 ns so the first data edges have settled.
let tstart = 4.02n
let nbits  = 96
let want   = vector(nbits)
let j = 0
while j lt nbits
  let tcen = tstart + 0.5n*j + 0.25n
  let k = j - 4*floor(j/4)
  if k = 0
    meas tran vexp find v(sq0) at=$&tcen
  end
  if k = 1
    meas tran vexp find v(sq1) at=$&tcen
  end
  if k = 2
    meas tran vexp find v(sq2) at=$&tcen
  end
  if k = 3
    meas tran vexp find v(sq3) at=$&tcen
  end
  let want[j] = vexp gt vmid
  let j = j + 1
end

* ---------------------------------------------------------------------------
* Output crossings against the window edges
* ---------------------------------------------------------------------------
* Each change of the expected stream must give exactly one crossing within
* 0.45 ns after its window edge. The offset of each crossing from its edge
* gives the delay and the data-dependent jitter.
let offsets = vector(nbits)
let edgeat  = vector(nbits)
let ncross  = 0
let risesum = 0
let fallsum = 0
let nrise   = 0
let nfall   = 0
let tcross  = 0
let tedge2080 = 0
let missing = 0
let worst_rise = 0
let worst_fall = 0
let j = 1
while j lt nbits
  if want[j] ne want[j-1]
    let tedge = tstart + 0.5n*j
    let tlate = tedge + 0.45n
    meas tran tcross when v(out)=$&vmid cross=1 from=$&tedge to=$&tlate
    if tcross gt tedge
      let offsets[ncross] = tcross - tedge
      if want[j] = 1
        let risesum = risesum + tcross - tedge
        let nrise = nrise + 1
      else
        let fallsum = fallsum + tcross - tedge
        let nfall = nfall + 1
      end
      let edgeat[ncross]  = j
      let ncross = ncross + 1
      let tback = tcross - 0.2n
      if want[j] = 1
        meas tran tedge2080 trig v(out) val=$&v20 rise=1 td=$&tback targ v(out) val=$&v80 rise=1 td=$&tback
        if tedge2080 gt worst_rise
          let worst_rise = tedge2080
        end
      else
        meas tran tedge2080 trig v(out) val=$&v80 fall=1 td=$&tback targ v(out) val=$&v20 fall=1 td=$&tback
        if tedge2080 gt worst_fall
          let worst_fall = tedge2080
        end
      end
    else
      let missing = missing + 1
    end
    let tcross = 0
  end
  let j = j + 1
end

* delay and jitter over all crossings
let i = 0
let offmax = 0
let offmin = 1
let offsum = 0
while i lt ncross
  if offsets[i] gt offmax
    let offmax = offsets[i]
  end
  if offsets[i] lt offmin
    let offmin = offsets[i]
  end
  let offsum = offsum + offsets[i]
  let i = i + 1
end
let delay = offsum/ncross
let risedelay = risesum/nrise
let falldelay = fallsum/nfall

* shortest UI, from neighbouring crossings
let uimin = 1
let i = 1
while i lt ncross
  let span = offsets[i] - offsets[i-1] + 0.5n*(edgeat[i] - edgeat[i-1])
  let width = span - 0.5n*(edgeat[i] - edgeat[i-1] - 1)
  if width lt uimin
    let uimin = width
  end
  let i = i + 1
end

* ---------------------------------------------------------------------------
* Decoded bits, sampled a half UI after each window edge plus the delay
* ---------------------------------------------------------------------------
let errors = missing
let j = 0
while j lt nbits
  let tsam = tstart + 0.5n*j + 0.25n + delay
  meas tran vgot find v(out) at=$&tsam
  if (vgot gt vmid) ne want[j]
    let errors = errors + 1
  end
  let j = j + 1
end

* ---------------------------------------------------------------------------
* Pin charge over one rising edge each
* ---------------------------------------------------------------------------
meas tran qck0 integ i(Vick0) from=3.9n to=4.6n
meas tran qq0  integ i(Viq0)  from=5.1n to=5.9n

let mux_bit_errors   = errors
let mux_crossings    = ncross
let mux_delay_ps     = delay*1e12
let mux_ddj_ps       = (offmax - offmin)*1e12
let mux_min_ui_ps    = uimin*1e12
let mux_rise_ps      = worst_rise*1e12
let mux_fall_ps      = worst_fall*1e12
let mux_ck_cin_ff    = qck0*1e15/vsup
let mux_q_cin_ff     = qq0*1e15/vsup
let mux_rise_lead_ps   = (falldelay - risedelay)*1e12
let mux_clock_duty_pct = (1n + falldelay - risedelay)/2n*100
print mux_bit_errors mux_crossings mux_delay_ps mux_ddj_ps mux_min_ui_ps
print mux_rise_ps mux_fall_ps mux_ck_cin_ff mux_q_cin_ff
print mux_rise_lead_ps mux_clock_duty_pct
.endc

.end
