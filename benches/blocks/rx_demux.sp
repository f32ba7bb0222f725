rx_demux block deck
* ---------------------------------------------------------------------------
* rx_demux.sp    sample order and output window over clk250 delay
* ---------------------------------------------------------------------------

* Sampler delay by corner, told apart by the supply: 400 ps at ss, 200 ps at
* tt and 120 ps at ff, from the sampler clock edge to q.
.param tsamp = {vdd < 1.75 ? 400p : vdd > 1.85 ? 120p : 200p}
.param tph   = {2n/12}

Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vdmx vdmx 0 {vdd}

* ---------------------------------------------------------------------------
* ph3 and ph9 as rx_clkbuf outputs, 50 % at 0.5 ns and 1.5 ns
* ---------------------------------------------------------------------------
Vph3  ph3src 0 PULSE(0 {vdd} 0.48n 40p 40p 0.96n 2n)
Vph9  ph9src 0 PULSE(0 {vdd} 1.48n 40p 40p 0.96n 2n)
Rph3  ph3src ph3 50
Rph9  ph9src ph9p 50
Vqph9 ph9p ph9 0
Cph3  ph3 0 15f
Cph9  ph9p 0 15f

* ---------------------------------------------------------------------------
* clk250, one divider delay per period
* ---------------------------------------------------------------------------
* Period j rises at 3.5 ns + 4j ns + delay_j and falls 2 ns later. The first
* period only sets up the first load. The next nine step the delay from 0 to
* 800 ps, and each is read at its own rising edge.
Vck   cksrc 0 PWL(0 0 3.470n 0 3.530n {vdd} 5.470n {vdd} 5.530n 0 7.470n 0
+ 7.530n {vdd} 9.470n {vdd} 9.530n 0 11.570n 0 11.630n {vdd} 13.570n {vdd}
+ 13.630n 0 15.670n 0 15.730n {vdd} 17.670n {vdd} 17.730n 0 19.770n 0 19.830n
+ {vdd} 21.770n {vdd} 21.830n 0 23.870n 0 23.930n {vdd} 25.870n {vdd} 25.930n
+ 0 27.970n 0 28.030n {vdd} 29.970n {vdd} 30.030n 0 32.070n 0 32.130n {vdd}
+ 34.070n {vdd} 34.130n 0 36.170n 0 36.230n {vdd} 38.170n {vdd} 38.230n 0
+ 40.270n 0 40.330n {vdd} 42.270n {vdd} 42.330n 0)
Rck   cksrc clk250 50
Cck   clk250 0 20f

* ---------------------------------------------------------------------------
* sampler outputs
* ---------------------------------------------------------------------------
* Sample k of cycle n carries bit 12n+k of PRBS7 (x^7+x^6+1), and changes
* tsamp after its clock edge at 2n ns + k x tph.
Vs0  s0src 0 PWL(0 0 1.985n 0 2.015n {vdd} 7.985n {vdd} 8.015n 0 9.985n 0
+ 10.015n {vdd} 17.985n {vdd} 18.015n 0 19.985n 0 20.015n {vdd} 21.985n {vdd}
+ 22.015n 0 27.985n 0 28.015n {vdd} 31.985n {vdd} 32.015n 0 35.985n 0 36.015n
+ {vdd}) td={0*tph+tsamp}
Vs1  s1src 0 PWL(0 0 1.985n 0 2.015n {vdd} 15.985n {vdd} 16.015n 0 19.985n 0
+ 20.015n {vdd} 29.985n {vdd} 30.015n 0 31.985n 0 32.015n {vdd} 35.985n {vdd}
+ 36.015n 0 37.985n 0 38.015n {vdd}) td={1*tph+tsamp}
Vs2  s2src 0 PWL(0 0 3.985n 0 4.015n {vdd} 5.985n {vdd} 6.015n 0 7.985n 0
+ 8.015n {vdd} 11.985n {vdd} 12.015n 0 13.985n 0 14.015n {vdd} 15.985n {vdd}
+ 16.015n 0 17.985n 0 18.015n {vdd} 21.985n {vdd} 22.015n 0 29.985n 0 30.015n
+ {vdd} 31.985n {vdd} 32.015n 0 37.985n 0 38.015n {vdd}) td={2*tph+tsamp}
Vs3  s3src 0 PWL(0 0 3.985n 0 4.015n {vdd} 5.985n {vdd} 6.015n 0 7.985n 0
+ 8.015n {vdd} 9.985n {vdd} 10.015n 0 11.985n 0 12.015n {vdd} 13.985n {vdd}
+ 14.015n 0 15.985n 0 16.015n {vdd} 21.985n {vdd} 22.015n 0 23.985n 0 24.015n
+ {vdd} 25.985n {vdd} 26.015n 0 27.985n 0 28.015n {vdd} 29.985n {vdd} 30.015n
+ 0 33.985n 0 34.015n {vdd} 35.985n {vdd} 36.015n 0) td={3*tph+tsamp}
Vs4  s4src 0 PWL(0 0 5.985n 0 6.015n {vdd} 9.985n {vdd} 10.015n 0 11.985n 0
+ 12.015n {vdd} 15.985n {vdd} 16.015n 0 19.985n 0 20.015n {vdd} 21.985n {vdd}
+ 22.015n 0 31.985n 0 32.015n {vdd}) td={4*tph+tsamp}
Vs5  s5src 0 PWL(0 0 5.985n 0 6.015n {vdd} 9.985n {vdd} 10.015n 0 13.985n 0
+ 14.015n {vdd} 17.985n {vdd} 18.015n 0 19.985n 0 20.015n {vdd} 21.985n {vdd}
+ 22.015n 0 25.985n 0 26.015n {vdd} 29.985n {vdd} 30.015n 0 35.985n 0 36.015n
+ {vdd}) td={5*tph+tsamp}
Vs6  s6src 0 PWL(0 {vdd} 7.985n {vdd} 8.015n 0 9.985n 0 10.015n {vdd} 13.985n
+ {vdd} 14.015n 0 15.985n 0 16.015n {vdd} 21.985n {vdd} 22.015n 0 33.985n 0
+ 34.015n {vdd} 35.985n {vdd} 36.015n 0 37.985n 0 38.015n {vdd}) td={6*tph+tsamp}
Vs7  s7src 0 PWL(0 0 7.985n 0 8.015n {vdd} 9.985n {vdd} 10.015n 0 15.985n 0
+ 16.015n {vdd} 17.985n {vdd} 18.015n 0 21.985n 0 22.015n {vdd} 27.985n {vdd}
+ 28.015n 0 29.985n 0 30.015n {vdd} 37.985n {vdd} 38.015n 0) td={7*tph+tsamp}
Vs8  s8src 0 PWL(0 0 1.985n 0 2.015n {vdd} 3.985n {vdd} 4.015n 0 5.985n 0
+ 6.015n {vdd} 7.985n {vdd} 8.015n 0 11.985n 0 12.015n {vdd} 13.985n {vdd}
+ 14.015n 0 17.985n 0 18.015n {vdd} 19.985n {vdd} 20.015n 0 21.985n 0 22.015n
+ {vdd} 35.985n {vdd} 36.015n 0) td={8*tph+tsamp}
Vs9  s9src 0 PWL(0 0 9.985n 0 10.015n {vdd} 17.985n {vdd} 18.015n 0 23.985n 0
+ 24.015n {vdd} 25.985n {vdd} 26.015n 0 27.985n 0 28.015n {vdd} 31.985n {vdd}
+ 32.015n 0 33.985n 0 34.015n {vdd} 35.985n {vdd} 36.015n 0 37.985n 0 38.015n
+ {vdd}) td={9*tph+tsamp}
Vs10 s10src 0 PWL(0 0 3.985n 0 4.015n {vdd} 7.985n {vdd} 8.015n 0 13.985n 0
+ 14.015n {vdd} 19.985n {vdd} 20.015n 0 23.985n 0 24.015n {vdd} 25.985n {vdd}
+ 26.015n 0 27.985n 0 28.015n {vdd} 29.985n {vdd} 30.015n 0 31.985n 0 32.015n
+ {vdd} 33.985n {vdd} 34.015n 0 35.985n 0 36.015n {vdd}) td={10*tph+tsamp}
Vs11 s11src 0 PWL(0 0 11.985n 0 12.015n {vdd} 13.985n {vdd} 14.015n 0 15.985n
+ 0 16.015n {vdd} 17.985n {vdd} 18.015n 0 25.985n 0 26.015n {vdd} 29.985n
+ {vdd} 30.015n 0 31.985n 0 32.015n {vdd} 35.985n {vdd} 36.015n 0) td={11*tph+tsamp}

Rs0  s0src  s0  1k
Rs1  s1src  s1  1k
Rs2  s2src  s2  1k
Rs3  s3src  s3  1k
Rs4  s4src  s4  1k
Rs5  s5src  s5  1k
Rs6  s6src  s6  1k
Rs7  s7src  s7  1k
Rs8  s8src  s8  1k
Rs9  s9src  s9  1k
Rs10 s10src s10 1k
Rs11 s11src s11 1k
Cws0  s0  0 3f
Cws1  s1  0 3f
Cws2  s2  0 3f
Cws3  s3  0 3f
Cws4  s4  0 3f
Cws5  s5  0 3f
Cws6  s6  0 3f
Cws7  s7  0 3f
Cws8  s8  0 3f
Cws9  s9  0 3f
Cws10 s10 0 3f
Cws11 s11 0 3f

* ---------------------------------------------------------------------------
* block under test
* ---------------------------------------------------------------------------
Xdmx s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 ph3 ph9 clk250
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
+ d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 vdmx vss rx_demux

* logic flop inputs and wire
Cld0  d0  0 5f
Cld1  d1  0 5f
Cld2  d2  0 5f
Cld3  d3  0 5f
Cld4  d4  0 5f
Cld5  d5  0 5f
Cld6  d6  0 5f
Cld7  d7  0 5f
Cld8  d8  0 5f
Cld9  d9  0 5f
Cld10 d10 0 5f
Cld11 d11 0 5f
Cld12 d12 0 5f
Cld13 d13 0 5f
Cld14 d14 0 5f
Cld15 d15 0 5f
Cld16 d16 0 5f
Cld17 d17 0 5f
Cld18 d18 0 5f
Cld19 d19 0 5f
Cld20 d20 0 5f
Cld21 d21 0 5f
Cld22 d22 0 5f
Cld23 d23 0 5f
Cwd0  d0  0 10f
Cwd1  d1  0 10f
Cwd2  d2  0 10f
Cwd3  d3  0 10f
Cwd4  d4  0 10f
Cwd5  d5  0 10f
Cwd6  d6  0 10f
Cwd7  d7  0 10f
Cwd8  d8  0 10f
Cwd9  d9  0 10f
Cwd10 d10 0 10f
Cwd11 d11 0 10f
Cwd12 d12 0 10f
Cwd13 d13 0 10f
Cwd14 d14 0 10f
Cwd15 d15 0 10f
Cwd16 d16 0 10f
Cwd17 d17 0 10f
Cwd18 d18 0 10f
Cwd19 d19 0 10f
Cwd20 d20 0 10f
Cwd21 d21 0 10f
Cwd22 d22 0 10f
Cwd23 d23 0 10f

* ---------------------------------------------------------------------------
* rx_clkdiv beside the demux, for its delay after ph9
* ---------------------------------------------------------------------------
Vphd  phdsrc 0 PULSE(0 {vdd} 1.46n 80p 80p 0.92n 2n)
Rphd  phdsrc phdin 100
Xcbd  phdin phd vdd vss rx_clkbuf
Cwphd phd 0 5f
Vrst  rstsrc 0 PWL(0 0 4.5n 0 4.6n {vdd})
Rrst  rstsrc rstb 500
Xdiv  phd rstb divout vdd vss rx_clkdiv
Cdiv  divout 0 110f

.control
set num_threads=1

* ---------------------------------------------------------------------------
* values kept across plots
* ---------------------------------------------------------------------------
* Per-edge results live in the const plot, where each must exist before the
* tran plot can set it.
setplot const
let half  = 0
let lo    = 0
let hi    = 0
let bad   = 0
let power = 0
let cin   = 0
let divdl = 0
foreach j 0 1 2 3 4 5 6 7 8
  let tc$j = 0
  let dl$j = 0
  let er$j = 0
  let st$j = 1
  let ho$j = 1
  let wi$j = 1
end

tran 5p 43.5n 0 50p

* ---------------------------------------------------------------------------
* levels and capture edges
* ---------------------------------------------------------------------------
meas tran vsup find v(vdd) at=1n
let const.half = vsup/2
let const.lo   = 0.2*vsup
let const.hi   = 0.8*vsup

* Edge j is the rise of clk250 period j+1, whose delay is 100 ps x j.
foreach j 0 1 2 3 4 5 6 7 8
  let rise = $j + 2
  let t_edge = 0
  meas tran t_edge when v(clk250)=$&half rise=$&rise
  let const.tc$j = t_edge
  let const.dl$j = t_edge - 7.5e-9 - 4e-9*$j
  if abs(const.dl$j - 100e-12*$j) > 20e-12
    let const.bad = const.bad + 1
  end
end

* ---------------------------------------------------------------------------
* order, read at each capture edge
* ---------------------------------------------------------------------------
* Edge j carries cycles 2j (d0..d11) and 2j+1 (d12..d23). Sample k of cycle
* m is read from its source 1.3 ns after its clock edge, inside its window.
foreach j 0 1 2 3 4 5 6 7 8
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    let k = $i - 12*floor($i/12)
    let m = 2*$j + floor($i/12)
    let t_ref = 2e-9*m + k*2e-9/12 + 1.3e-9
    let v_out = -100
    let v_ref = -100
    let t_cap = const.tc$j
    meas tran v_out find v(d$i) at=$&t_cap
    meas tran v_ref find v(s$&k) at=$&t_ref
    if v_out < -50 | v_ref < -50
      let const.bad = const.bad + 1
    end
    if (v_out > half) <> (v_ref > half)
      let const.er$j = const.er$j + 1
    end
  end
end

* ---------------------------------------------------------------------------
* supply and ph9 input charge
* ---------------------------------------------------------------------------
meas tran i_avg avg i(Vdmx) from=7.5n to=39.5n
meas tran q_ph9 integ i(Vqph9) from=19.3n to=20.3n
let const.power = -i_avg*vsup
let const.cin   = q_ph9/vsup

* ---------------------------------------------------------------------------
* divider delay from its own ph9 pin
* ---------------------------------------------------------------------------
meas tran t_div when v(divout)=$&half rise=3
meas tran t_ph when v(phd)=$&half rise=1
let const.divdl = t_div - t_ph - 2e-9*floor((t_div - t_ph)/2e-9)

* ---------------------------------------------------------------------------
* stable window of every d around every edge
* ---------------------------------------------------------------------------
* A d counts as stable while it stays within 20 % of one rail. The window is
* searched up to 4 ns either side of the edge, on the simulator's own time
* points.
let tt = time
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let lev = (v(d$i) gt lo) + (v(d$i) gt hi)
  foreach j 0 1 2 3 4 5 6 7 8
    let t_cap = const.tc$j
    let v_cap = -100
    meas tran v_cap find v(d$i) at=$&t_cap
    let levc  = (v_cap gt lo) + (v_cap gt hi)
    let near  = lev ne levc
    let early = near & (tt lt t_cap) & (tt gt t_cap - 4e-9)
    let late  = near & (tt gt t_cap) & (tt lt t_cap + 4e-9)
    let t_out = vecmax(early*tt + (1 - early)*(t_cap - 4e-9))
    let t_in  = vecmin(late*tt + (1 - late)*(t_cap + 4e-9))
    let s = t_cap - t_out
    let h = t_in - t_cap
    if (levc eq 1) | (v_cap < -50)
      let s = 0
      let h = 0
    end
    if s < const.st$j
      let const.st$j = s
    end
    if h < const.ho$j
      let const.ho$j = h
    end
    if s + h < const.wi$j
      let const.wi$j = s + h
    end
  end
end

* ---------------------------------------------------------------------------
* results
* ---------------------------------------------------------------------------
setplot const
let errors = 0
let stable = 1
let before = 1
let after  = 1
foreach j 0 1 2 3 4 5 6 7 8
  let dps = floor(dl$j*1e12 + 0.5)
  let wns = wi$j*1e9
  let sns = st$j*1e9
  let hns = ho$j*1e9
  let ej  = er$j
  echo clk250 delay $&dps ps: $&ej errors, stable $&wns ns, $&sns ns before and $&hns ns after
  let errors = errors + er$j
  if wi$j < stable
    let stable = wi$j
  end
  if st$j < before
    let before = st$j
  end
  if ho$j < after
    let after = ho$j
  end
end

* passing run of delays around the divider's own
let nom = floor(divdl/100e-12 + 0.5)
if nom > 8
  let nom = 8
end
if nom < 0
  let nom = 0
end
let pass_lo = -1
let pass_hi = -1
let jj = nom
while jj ge 0
  if (er$&jj eq 0) & (wi$&jj ge 3e-9)
    let pass_lo = dl$&jj
    let jj = jj - 1
  else
    let jj = -1
  end
end
let jj = nom
while jj le 8
  if (er$&jj eq 0) & (wi$&jj ge 3e-9)
    let pass_hi = dl$&jj
    let jj = jj + 1
  else
    let jj = 9
  end
end

let demux_order_errors      = errors + 1000*bad
let demux_stable_ns         = stable*1e9
let demux_setup_ns          = before*1e9
let demux_hold_ns           = after*1e9
let demux_delay_pass_min_ps = floor(pass_lo*1e12 + 0.5)
let demux_delay_pass_max_ps = floor(pass_hi*1e12 + 0.5)
let demux_clkdiv_delay_ps   = divdl*1e12
let demux_power_mw          = power*1e3
let demux_energy_pj_bit     = power*1e3/2
let demux_ph9_cin_ff        = cin*1e15
print demux_order_errors demux_stable_ns demux_setup_ns demux_hold_ns
print demux_delay_pass_min_ps demux_delay_pass_max_ps demux_clkdiv_delay_ps
print demux_power_mw demux_energy_pj_bit demux_ph9_cin_ff
.endc

.end
