tx_ser2 block deck
* ---------------------------------------------------------------------------
* tx_ser2.sp    words through the serialiser and mux in order
* ---------------------------------------------------------------------------

* launch delay of each word after its clk250 edge, across the logic's range
.param l0=0.9n l1=2.4n l2=1.4n l3=1.9n l4=2.4n l5=0.9n l6=1.9n l7=1.4n
.param edge=60p

* clk250 edge that word 0 is launched from, set by the first run
.param tword=10n

Vdd vdd 0 {vdd}
Vss vss 0 0

* separate supplies for the energy per bit
Vdds vdds 0 {vdd}
Vddm vddm 0 {vdd}

* ---------------------------------------------------------------------------
* Phases, 40 ps edges through 150 ohm, and reset
* ---------------------------------------------------------------------------
Vck0   sck0   0 PULSE(0 {vdd} 0    40p 40p 960p 2n)
Vck90  sck90  0 PULSE(0 {vdd} 0.5n 40p 40p 960p 2n)
Vck180 sck180 0 PULSE(0 {vdd} 1n   40p 40p 960p 2n)
Vck270 sck270 0 PULSE(0 {vdd} 1.5n 40p 40p 960p 2n)
Rck0   sck0   ck0    150
Rck90  sck90  ck90   150
Rck180 sck180 ck180  150
Rck270 sck270 ck270  150
Vrst   srst   0 PULSE(0 {vdd} 2n 40p 40p 1u 2u)
Rrst   srst   rstb   500

* ammeters on serialiser pins
Vick0   ck0    sck0p   0
Vick90  ck90   sck90p  0
Vick180 ck180  sck180p 0
Vick270 ck270  sck270p 0
Vid0    id0    d0      0
Viclk   clk250 iclk    0

* ---------------------------------------------------------------------------
* Words from the logic through 500 ohm
* ---------------------------------------------------------------------------
* Eight distinct PRBS7 words, d0 sent first. The launch delays alternate so
* that a 2.4 ns launch is followed by a 0.9 ns one.
Vd0 sd0 0 PWL(
+ 0 0  {l0} 0  {l0+edge} {vdd}
+ {4n+l1} {vdd}  {4n+l1+edge} 0
+ {8n+l2} 0  {8n+l2+edge} 0
+ {12n+l3} 0  {12n+l3+edge} 0
+ {16n+l4} 0  {16n+l4+edge} {vdd}
+ {20n+l5} {vdd}  {20n+l5+edge} 0
+ {24n+l6} 0  {24n+l6+edge} {vdd}
+ {28n+l7} {vdd}  {28n+l7+edge} {vdd}
+ ) td={tword}
Vd1 sd1 0 PWL(
+ 0 0  {l0} 0  {l0+edge} {vdd}
+ {4n+l1} {vdd}  {4n+l1+edge} 0
+ {8n+l2} 0  {8n+l2+edge} 0
+ {12n+l3} 0  {12n+l3+edge} {vdd}
+ {16n+l4} {vdd}  {16n+l4+edge} {vdd}
+ {20n+l5} {vdd}  {20n+l5+edge} {vdd}
+ {24n+l6} {vdd}  {24n+l6+edge} {vdd}
+ {28n+l7} {vdd}  {28n+l7+edge} {vdd}
+ ) td={tword}
Vd2 sd2 0 PWL(
+ 0 0  {l0} 0  {l0+edge} {vdd}
+ {4n+l1} {vdd}  {4n+l1+edge} 0
+ {8n+l2} 0  {8n+l2+edge} 0
+ {12n+l3} 0  {12n+l3+edge} 0
+ {16n+l4} 0  {16n+l4+edge} {vdd}
+ {20n+l5} {vdd}  {20n+l5+edge} 0
+ {24n+l6} 0  {24n+l6+edge} 0
+ {28n+l7} 0  {28n+l7+edge} {vdd}
+ ) td={tword}
Vd3 sd3 0 PWL(
+ 0 0  {l0} 0  {l0+edge} {vdd}
+ {4n+l1} {vdd}  {4n+l1+edge} 0
+ {8n+l2} 0  {8n+l2+edge} {vdd}
+ {12n+l3} {vdd}  {12n+l3+edge} {vdd}
+ {16n+l4} {vdd}  {16n+l4+edge} 0
+ {20n+l5} 0  {20n+l5+edge} {vdd}
+ {24n+l6} {vdd}  {24n+l6+edge} {vdd}
+ {28n+l7} {vdd}  {28n+l7+edge} {vdd}
+ ) td={tword}
Vd4 sd4 0 PWL(
+ 0 0  {l0} 0  {l0+edge} {vdd}
+ {4n+l1} {vdd}  {4n+l1+edge} 0
+ {8n+l2} 0  {8n+l2+edge} {vdd}
+ {12n+l3} {vdd}  {12n+l3+edge} 0
+ {16n+l4} 0  {16n+l4+edge} 0
+ {20n+l5} 0  {20n+l5+edge} {vdd}
+ {24n+l6} {vdd}  {24n+l6+edge} 0
+ {28n+l7} 0  {28n+l7+edge} {vdd}
+ ) td={tword}
Vd5 sd5 0 PWL(
+ 0 0  {l0} 0  {l0+edge} {vdd}
+ {4n+l1} {vdd}  {4n+l1+edge} {vdd}
+ {8n+l2} {vdd}  {8n+l2+edge} 0
+ {12n+l3} 0  {12n+l3+edge} 0
+ {16n+l4} 0  {16n+l4+edge} {vdd}
+ {20n+l5} {vdd}  {20n+l5+edge} 0
+ {24n+l6} 0  {24n+l6+edge} {vdd}
+ {28n+l7} {vdd}  {28n+l7+edge} 0
+ ) td={tword}
Vd6 sd6 0 PWL(
+ 0 0  {l0} 0  {l0+edge} {vdd}
+ {4n+l1} {vdd}  {4n+l1+edge} 0
+ {8n+l2} 0  {8n+l2+edge} 0
+ {12n+l3} 0  {12n+l3+edge} 0
+ {16n+l4} 0  {16n+l4+edge} 0
+ {20n+l5} 0  {20n+l5+edge} 0
+ {24n+l6} 0  {24n+l6+edge} 0
+ {28n+l7} 0  {28n+l7+edge} {vdd}
+ ) td={tword}
Vd7 sd7 0 PWL(
+ 0 0  {l0} 0  {l0+edge} 0
+ {4n+l1} 0  {4n+l1+edge} 0
+ {8n+l2} 0  {8n+l2+edge} 0
+ {12n+l3} 0  {12n+l3+edge} {vdd}
+ {16n+l4} {vdd}  {16n+l4+edge} 0
+ {20n+l5} 0  {20n+l5+edge} {vdd}
+ {24n+l6} {vdd}  {24n+l6+edge} 0
+ {28n+l7} 0  {28n+l7+edge} 0
+ ) td={tword}
Rd0 sd0 id0 500
Rd1 sd1 d1  500
Rd2 sd2 d2  500
Rd3 sd3 d3  500
Rd4 sd4 d4  500
Rd5 sd5 d5  500
Rd6 sd6 d6  500
Rd7 sd7 d7  500

* ---------------------------------------------------------------------------
* Divider, serialiser, mux and their loads
* ---------------------------------------------------------------------------
* The second lane and the logic hang 90 fF on clk250, and tx_driver about
* 10 fF on out.
Xdiv ck0 ck180 rstb clk250 vdd vss tx_clkdiv
Cclk clk250 0 90f
Xser d0 d1 d2 d3 d4 d5 d6 d7 iclk sck0p sck90p sck180p sck270p q0 q1 q2 q3 vdds vss tx_ser2
Xmux q0 q1 q2 q3 ck0 ck90 ck180 ck270 out vddm vss tx_mux4
Cdrv out 0 10f

.control
set num_threads=1

* ---------------------------------------------------------------------------
* First run, to place the words on the divider's own edges
* ---------------------------------------------------------------------------
tran 20p 12n
meas tran vsup find v(vdd) at=1n
let vmid = vsup/2
meas tran tfirst when v(clk250)=$&vmid rise=1
let tw = tfirst + 4n
alterparam tword = $&tw
reset

tran 20p 54n
meas tran vsup find v(vdd) at=1n
let vmid = vsup/2
meas tran tck when v(ck0)=$&vmid rise=1
meas tran tclk when v(clk250)=$&vmid rise=2

* ---------------------------------------------------------------------------
* Expected stream, d0 of word 0 first
* ---------------------------------------------------------------------------
compose stream values 1 1 1 1 1 1 1 0  0 0 0 0 0 1 0 0  0 0 0 1 1 0 0 0  0 1 0 1 0 0 0 1  1 1 1 0 0 1 0 0  0 1 0 1 1 0 0 1  1 1 0 1 0 1 0 0  1 1 1 1 1 0 1 0
let nstream = length(stream)

* ---------------------------------------------------------------------------
* Mux delay from the first word
* ---------------------------------------------------------------------------
* Window j opens at tck + j*0.5 ns. The register holds zeros until word 0,
* which starts with a one, so the first rise and fall after tclk + 4 ns are
* its first edges. Bits are sampled half a UI after the mean delay.
let tafter = tclk + 4n
meas tran trise when v(out)=$&vmid rise=1 from=$&tafter
meas tran tfall when v(out)=$&vmid fall=1 from=$&trise
let lagr = trise - tck
let lagf = tfall - tck
let delay = (lagr - 0.5n*floor(lagr/0.5n) + lagf - 0.5n*floor(lagf/0.5n))/2

let nui = 104
let got = vector(nui)
let j = 0
while j lt nui
  let tsam = tck + 0.5n*j + 0.25n + delay
  meas tran vgot find v(out) at=$&tsam
  let got[j] = vgot gt vmid
  let j = j + 1
end

* ---------------------------------------------------------------------------
* Alignment and word errors
* ---------------------------------------------------------------------------
* The stream is looked for at every offset, and the one with the fewest bit
* errors is kept.
let besterr = nstream + 1
let bestoff = 0
let off = 0
while off lt nui - nstream
  let errs = 0
  let m = 0
  while m lt nstream
    if got[off + m] ne stream[m]
      let errs = errs + 1
    end
    let m = m + 1
  end
  if errs lt besterr
    let besterr = errs
    let bestoff = off
  end
  let off = off + 1
end

let worderr = 0
let w = 0
while w lt 8
  let bad = 0
  let m = 0
  while m lt 8
    if got[bestoff + 8*w + m] ne stream[8*w + m]
      let bad = 1
    end
    let m = m + 1
  end
  let worderr = worderr + bad
  let w = w + 1
end

* ---------------------------------------------------------------------------
* Timing margins
* ---------------------------------------------------------------------------
* Each q(k) change must fall between the close of window k and its next
* opening. The output margin is the least distance from a sampling instant
* to an output crossing.
let qsetup = 1
let qhold  = 1
let m = 4
while m lt nstream
  if stream[m] ne stream[m-4]
    let k = m - 4*floor(m/4)
    let topen = tck + 0.5n*(bestoff + m)
    let tfrom = topen - 1.5n
    let tq = 0
    if k = 0
      meas tran tq when v(q0)=$&vmid cross=1 from=$&tfrom to=$&topen
    end
    if k = 1
      meas tran tq when v(q1)=$&vmid cross=1 from=$&tfrom to=$&topen
    end
    if k = 2
      meas tran tq when v(q2)=$&vmid cross=1 from=$&tfrom to=$&topen
    end
    if k = 3
      meas tran tq when v(q3)=$&vmid cross=1 from=$&tfrom to=$&topen
    end
    if topen - tq lt qsetup
      let qsetup = topen - tq
    end
    if tq - tfrom lt qhold
      let qhold = tq - tfrom
    end
  end
  let m = m + 1
end

let outmargin = 1
let m = 1
while m lt nstream
  if stream[m] ne stream[m-1]
    let tedge = tck + 0.5n*(bestoff + m)
    let tlo = tedge + delay - 0.25n
    let thi = tedge + delay + 0.25n
    meas tran tcr when v(out)=$&vmid cross=1 from=$&tlo to=$&thi
    let before = tcr - (tedge - 0.25n + delay)
    let after  = (tedge + 0.25n + delay) - tcr
    if before lt outmargin
      let outmargin = before
    end
    if after lt outmargin
      let outmargin = after
    end
  end
  let m = m + 1
end

* e1 samples clk250 on the ck270 edge 1.5 ns after ck0. The slacks say how
* much later or earlier clk250 could arrive from a longer distribution.
let lagclk = tclk - tck
let lagclk = lagclk - 2n*floor(lagclk/2n)

* ---------------------------------------------------------------------------
* Pin charge over one rising edge each
* ---------------------------------------------------------------------------
let tq0 = tck + 19.9n
let tq1 = tq0 + 0.7n
meas tran qck0 integ i(Vick0) from=$&tq0 to=$&tq1
let tq0 = tck + 20.4n
let tq1 = tq0 + 0.7n
meas tran qck90 integ i(Vick90) from=$&tq0 to=$&tq1
let tq0 = tck + 20.9n
let tq1 = tq0 + 0.7n
meas tran qck180 integ i(Vick180) from=$&tq0 to=$&tq1
let tq0 = tck + 21.4n
let tq1 = tq0 + 0.7n
meas tran qck270 integ i(Vick270) from=$&tq0 to=$&tq1
let tq0 = tclk - 0.1n
let tq1 = tq0 + 0.7n
meas tran qclk integ i(Viclk) from=$&tq0 to=$&tq1
let tq0 = tclk + 0.8n
let tq1 = tq0 + 0.7n
meas tran qd0 integ i(Vid0) from=$&tq0 to=$&tq1

* energy over the 64 bits of the eight words, from each block's own supply
let te0 = tck + 0.5n*bestoff
let te1 = te0 + 32n
meas tran qsup_ser integ i(Vdds) from=$&te0 to=$&te1
meas tran qsup_mux integ i(Vddm) from=$&te0 to=$&te1

let ser_word_errors      = worderr
let ser_bit_errors       = besterr
let ser_bits_compared    = nstream
let ser_latency_ui       = bestoff
let ser_q_setup_ps       = qsetup*1e12
let ser_q_hold_ps        = qhold*1e12
let ser_out_margin_ps    = outmargin*1e12
let ser_mux_delay_ps     = delay*1e12
let ser_ck0_cin_ff       = qck0*1e15/vsup
let ser_ck90_cin_ff      = qck90*1e15/vsup
let ser_ck180_cin_ff     = qck180*1e15/vsup
let ser_ck270_cin_ff     = qck270*1e15/vsup
let ser_clk250_cin_ff    = qclk*1e15/vsup
let ser_d_cin_ff         = qd0*1e15/vsup
let ser_clk250_late_ps   = (1.5n - lagclk)*1e12
let ser_clk250_early_ps  = (lagclk + 0.5n)*1e12
let ser_energy_pj_bit    = -qsup_ser*vsup/64*1e12
let mux_energy_pj_bit    = -qsup_mux*vsup/64*1e12
print ser_word_errors ser_bit_errors ser_bits_compared ser_latency_ui
print ser_q_setup_ps ser_q_hold_ps ser_out_margin_ps ser_mux_delay_ps
print ser_clk250_late_ps ser_clk250_early_ps
print ser_ck0_cin_ff ser_ck90_cin_ff ser_ck180_cin_ff ser_ck270_cin_ff
print ser_clk250_cin_ff ser_d_cin_ff ser_energy_pj_bit mux_energy_pj_bit
.endc

.end
