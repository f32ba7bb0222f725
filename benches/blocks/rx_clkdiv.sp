rx_clkdiv block deck
* ---------------------------------------------------------------------------
* rx_clkdiv.sp    divider phase against ph9 over reset release
* ---------------------------------------------------------------------------

.param trel    = 4.5n
.param tassert = 100n

Vdd    vdd    0 {vdd}
Vdddiv vdddiv 0 {vdd}
Vss    vss    0 0

* ---------------------------------------------------------------------------
* ph9 from the DLL through its own rx_clkbuf
* ---------------------------------------------------------------------------
Vph phsrc 0 PULSE(0 {vdd} 0.3n 80p 80p 0.92n 2n)
Rph phsrc phin 100
Xbuf phin ph9 vdd vss rx_clkbuf
Cwph9 ph9 0 5f
Vqph ph9 ph9pin 0

* ---------------------------------------------------------------------------
* rstb from the logic, released at trel and asserted at tassert
* ---------------------------------------------------------------------------
Vrst rstsrc 0 PULSE(0 {vdd} {trel} 100p 100p {tassert-trel-100p} 200n)
Rrst rstsrc rstb 500

* ---------------------------------------------------------------------------
* divider into one lane of demux plus logic and wire
* ---------------------------------------------------------------------------
Xdiv ph9pin rstb clk250 vdddiv vss rx_clkdiv
Cload clk250 0 110f

.control
set num_threads=1

* ---------------------------------------------------------------------------
* reference run for ph9 and rstb pin timing
* ---------------------------------------------------------------------------
* Values kept across runs live in the const plot, because every tran after
* reset opens a new plot. They must exist there before a tran plot can set
* them. A meas whose name already exists in const writes its result there,
* so measures must not share a name with a const vector.
*
* A failed meas keeps its old value, so every measure is preset to -1e30 and
* checked. A failed measure on which the slip count rests counts as a slip,
* and a figure whose measures failed stays at -1e30 and is not printed.
setplot const
let half      = 0
let period    = 2e-9
let tedge     = 0
let rstdelay  = 0
let start     = 0
let slips     = 0
let margin    = 1
let k         = 0
let early     = -120e-12
let late      = 120e-12
let mid       = 0
let step      = 0
let pointlost = 0
let clkdiv_delay_ps          = -1e30
let clkdiv_duty_pct          = -1e30
let clkdiv_rise_ps           = -1e30
let clkdiv_fall_ps           = -1e30
let clkdiv_cin_ff            = -1e30
let clkdiv_energy_fj         = -1e30
let clkdiv_reset_ps          = -1e30
let clkdiv_phase_slips       = -1e30
let clkdiv_release_margin_ps = -1e30
let clkdiv_sample_point_ps   = -1e30

tran 1p 17.5n 0 5p
let vsup = -1e30
let tph9 = -1e30
let trst = -1e30
meas tran vsup find v(vdd) at=1n
let const.half = vsup/2
meas tran tph9 when v(ph9)=$&half rise=3
meas tran trst when v(rstb)=$&half rise=1
if vsup lt -1e29 | tph9 lt -1e29 | trst lt -1e29
  let const.slips = const.slips + 1
  echo reference edges not found
end
let const.tedge    = tph9
let const.rstdelay = trst - 4.5e-9
let v20 = 0.2*vsup
let v80 = 0.8*vsup

* clk250 delay and edges
let tck1    = -1e30
let tck2    = -1e30
let tckf    = -1e30
let ck_rise = -1e30
let ck_fall = -1e30
meas tran tck1 when v(clk250)=$&half rise=1
meas tran tck2 when v(clk250)=$&half rise=2
meas tran tckf when v(clk250)=$&half fall=1
meas tran ck_rise trig v(clk250) val=$&v20 rise=1 targ v(clk250) val=$&v80 rise=1
meas tran ck_fall trig v(clk250) val=$&v80 fall=1 targ v(clk250) val=$&v20 fall=1
if tck1 lt -1e29 | tck2 lt -1e29 | tckf lt -1e29 | ck_rise lt -1e29 | ck_fall lt -1e29
  let const.slips = const.slips + 1
  echo clk250 edges not found after the reference release
else
  let launch = tedge + period*floor((tck1-tedge)/period)
  let const.clkdiv_delay_ps = (tck1-launch)*1e12
  let const.clkdiv_duty_pct = (tckf-tck1)/(tck2-tck1)*100
  let const.clkdiv_rise_ps  = ck_rise*1e12
  let const.clkdiv_fall_ps  = ck_fall*1e12
end

* ph9 input charge over one rising edge
let qfrom = tph9 - 0.2e-9
let qto   = tph9 + 0.8e-9
let qph   = -1e30
meas tran qph integ i(Vqph) from=$&qfrom to=$&qto
if qph gt -1e29 & tph9 gt -1e29
  let const.clkdiv_cin_ff = qph*1e15/vsup
end

* supply energy over one clk250 period
let efrom = tck1 - 0.2e-9
let eto   = tck1 + 3.8e-9
let qsup  = -1e30
meas tran qsup integ i(Vdddiv) from=$&efrom to=$&eto
if qsup gt -1e29 & tck1 gt -1e29
  let const.clkdiv_energy_fj = -qsup*vsup*1e15
end

* ---------------------------------------------------------------------------
* asynchronous assertion while clk250 is high
* ---------------------------------------------------------------------------
let const.start = 10e-9
if tck1 gt -1e29
  let const.start = tck1 + 0.8e-9
end
alterparam tassert = $&const.start
reset
tran 2p 17.5n 0 10p
let tra  = -1e30
let tcka = -1e30
let post = -1e30
meas tran tra  when v(rstb)=$&half fall=1
meas tran tcka when v(clk250)=$&half fall=1
let pfrom = tra + 1e-9
meas tran post max v(clk250) from=$&pfrom to=17.5n
if tra lt -1e29 | tcka lt -1e29 | post lt -1e29
  let const.slips = const.slips + 1
  echo assertion edges not found
else
  let const.clkdiv_reset_ps = (tcka-tra)*1e12
  if post gt half
    let const.slips = const.slips + 1
    echo assertion left clk250 running
  end
end
alterparam tassert = 100n

* ---------------------------------------------------------------------------
* twenty releases across one ph9 period
* ---------------------------------------------------------------------------
* Each release sits 50 ps + k x 100 ps after a ph9 pin edge, so none falls
* within 50 ps of an edge, where either capture edge would be correct. The
* design latency is three ph9 edges: two synchroniser flops and the toggle.
* A wrong clk250 period, a pulse before the release, a failed assertion or
* a failed measure also counts as a slip.
while const.k < 20
  let const.start = tedge + 50e-12 + const.k*100e-12 - rstdelay
  alterparam trel = $&const.start
  reset
  tran 2p 17.5n 0 10p
  let tr  = -1e30
  let tc1 = -1e30
  let tc2 = -1e30
  let pre = -1e30
  meas tran tr  when v(rstb)=$&half rise=1
  meas tran tc1 when v(clk250)=$&half rise=1
  meas tran tc2 when v(clk250)=$&half rise=2
  meas tran pre max v(clk250) from=1n to=$&tr
  if tr lt -1e29 | tc1 lt -1e29 | tc2 lt -1e29 | pre lt -1e29
    let const.slips  = const.slips + 1
    let const.margin = -1e30
    echo release $&const.k edges not found
  else
    let latency = floor((tc1-tedge)/period) - ceil((tr-tedge)/period) + 1
    let spacing = tc2 - tc1
    let gap     = period*((tr-tedge)/period - floor((tr-tedge)/period))
    if gap gt period/2
      let gap = period - gap
    end
    if gap lt const.margin
      let const.margin = gap
    end
    let bad = 0
    if latency ne 3
      let bad = 1
    end
    if abs(spacing - 2*period) gt 100e-12
      let bad = 1
    end
    if pre gt half
      let bad = 1
    end
    let const.slips = const.slips + bad
    let offset_ps  = (tr-tedge)*1e12
    let spacing_ns = spacing*1e9
    echo release $&const.k at $&offset_ps ps latency $&latency edges period $&spacing_ns ns
  end
  let const.k = const.k + 1
end

* ---------------------------------------------------------------------------
* sampling point of the first flop, by bisection
* ---------------------------------------------------------------------------
* A release before the point is taken by the ph9 edge at tedge + period and
* fires clk250 after the edge at tedge + 3 periods.
while const.step < 6
  let const.mid   = (const.early+const.late)/2
  let const.start = tedge + period + const.mid - rstdelay
  alterparam trel = $&const.start
  reset
  tran 2p 17.5n 0 10p
  let tc1 = -1e30
  meas tran tc1 when v(clk250)=$&half rise=1
  if tc1 lt -1e29
    let const.pointlost = 1
  end
  if floor((tc1-tedge)/period) lt 4
    let const.early = const.mid
  else
    let const.late = const.mid
  end
  let const.step = const.step + 1
end

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
setplot const
let clkdiv_phase_slips = slips
if margin gt -1e29
  let clkdiv_release_margin_ps = margin*1e12
end
if pointlost eq 0
  let clkdiv_sample_point_ps = (early+late)/2*1e12
end
foreach figure clkdiv_delay_ps clkdiv_duty_pct clkdiv_rise_ps clkdiv_fall_ps clkdiv_cin_ff clkdiv_energy_fj clkdiv_reset_ps clkdiv_phase_slips clkdiv_release_margin_ps clkdiv_sample_point_ps
  if $figure lt -1e29
    echo $figure not measured
  else
    print $figure
  end
end
.endc

.end
