rx_sampler calibration switch deck
* ---------------------------------------------------------------------------
* rx_sampler_cal.sp    cal switch isolation and cal codes
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Shared sources
* ---------------------------------------------------------------------------

vsup     vdd   0     {vdd}
vmid     mid   0     {vdd/2}
vlow     low   0     0
vcal     cal   0     {vdd}

* PRBS7 (x^7 + x^6 + 1, register all ones) at 2 Gb/s with 30 ps edges
vprbs    prbs  0     pwl(
+ 0 {vdd} 3.700n {vdd} 3.730n 0 6.700n 0 6.730n {vdd} 7.200n {vdd} 7.230n 0
+ 9.700n 0 9.730n {vdd} 10.700n {vdd} 10.730n 0 12.700n 0 12.730n {vdd}
+ 13.200n {vdd} 13.230n 0 13.700n 0 13.730n {vdd} 14.200n {vdd} 14.230n 0
+ 15.700n 0 15.730n {vdd} 17.700n {vdd} 17.730n 0 18.700n 0 18.730n {vdd}
+ 19.200n {vdd} 19.230n 0 20.700n 0 20.730n {vdd} 21.200n {vdd} 21.230n 0
+ 21.700n 0 21.730n {vdd} 22.700n {vdd} 22.730n 0 23.700n 0 23.730n {vdd}
+ 25.200n {vdd} 25.230n 0 25.700n 0 25.730n {vdd} 26.200n {vdd} 26.230n 0
+ 26.700n 0 26.730n {vdd} 27.200n {vdd} 27.230n 0 28.200n 0 28.230n {vdd} )

* one clock for the cal copies, edge 40 ps, rising at 0.3 ns and every 2 ns
vclk     clkx  0     pulse(0 {vdd} 0.3n 40p 40p 0.96n 2n)

* ---------------------------------------------------------------------------
* Cal copies: one sampler standing for twelve on one phase
* ---------------------------------------------------------------------------

* Twelve identical samplers on one clock phase act as one sampler with the
* vref source resistance and decoupling scaled by twelve. One sampler is
* used because ngspice drops the sampler's own device multipliers (m) when
* the sampler itself is placed with m. All twelve kicking in step is harsher
* than the lane, where the phases spread the kicks.

* inp at vref (reference), at 0 V, at vdd and with PRBS7, each through 51 ohm
rina     mid   inpa  51
rinb     low   inpb  51
rinc     vdd   inpc  51
rind     prbs  inpd  51

* 12 x 500 ohm, and one twelfth of the lane MIM decoupling
rrefa    mid   vrefa 6k
rrefb    mid   vrefb 6k
rrefc    mid   vrefc 6k
rrefd    mid   vrefd 6k
xcapa    vrefa 0     sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xcapb    vrefb 0     sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xcapc    vrefc 0     sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xcapd    vrefd 0     sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4

* clock source resistance 100 ohm per sampler
rclka    clkx  clka  100
rclkb    clkx  clkb  100
rclkc    clkx  clkc  100
rclkd    clkx  clkd  100

* trim codes, moved by the search
vta0 ta0 0 0
vta1 ta1 0 0
vta2 ta2 0 0
vta3 ta3 0 0
vta4 ta4 0 0
vta5 ta5 0 0
vta6 ta6 0 0
vtb0 tb0 0 0
vtb1 tb1 0 0
vtb2 tb2 0 0
vtb3 tb3 0 0
vtb4 tb4 0 0
vtb5 tb5 0 0
vtb6 tb6 0 0
vtc0 tc0 0 0
vtc1 tc1 0 0
vtc2 tc2 0 0
vtc3 tc3 0 0
vtc4 tc4 0 0
vtc5 tc5 0 0
vtc6 tc6 0 0
vtd0 td0 0 0
vtd1 td1 0 0
vtd2 td2 0 0
vtd3 td3 0 0
vtd4 td4 0 0
vtd5 td5 0 0
vtd6 td6 0 0

xcala    inpa vrefa clka cal ta0 ta1 ta2 ta3 ta4 ta5 ta6 qa qba vdd 0 rx_sampler
xcalb    inpb vrefb clkb cal tb0 tb1 tb2 tb3 tb4 tb5 tb6 qb qbb vdd 0 rx_sampler
xcalc    inpc vrefc clkc cal tc0 tc1 tc2 tc3 tc4 tc5 tc6 qc qbc vdd 0 rx_sampler
xcald    inpd vrefd clkd cal td0 td1 td2 td3 td4 td5 td6 qd qbd vdd 0 rx_sampler

* demux input copies
cqa      qa    0     5f
cqba     qba   0     5f
cqb      qb    0     5f
cqbb     qbb   0     5f
cqc      qc    0     5f
cqbc     qbc   0     5f
cqd      qd    0     5f
cqbd     qbd   0     5f

.control
set num_threads=1
let vd = @vsup[dc]
let vh = vd/2
let codes = vector(4)
let codes = codes*0
let trial = codes

* ---------------------------------------------------------------------------
* Successive approximation with cal high
* ---------------------------------------------------------------------------

* One decision per step, on the fifth clock edge (8.3 ns), because the
* first decisions after the operating point sit a few mV away from later
* ones. It is read 0.2 ns after the clock falls, when the SR latch holds
* whatever the comparator resolved while the clock was high. q high means
* the threshold lies below vref, so the bit under test is cleared again.
let bit = 6
while bit >= 0
  let trial = codes + 2^bit
  let j = 0
  foreach copy a b c d
    let k = 0
    while k < 7
      let level = vd*(floor(trial[j]/2^k) - 2*floor(trial[j]/2^(k+1)))
      alter vt$copy$&k dc = $&level
      let k = k + 1
    end
    let j = j + 1
  end
  tran 5p 9.5n

  * ngspice takes > on a let line as output redirection, so each decision
  * is turned into 0 or 1 by an if.
  let last = length(v(qa)) - 1
  let high = vector(4)*0
  if v(qa)[last] > v(qba)[last]
    let high[0] = 1
  end
  if v(qb)[last] > v(qbb)[last]
    let high[1] = 1
  end
  if v(qc)[last] > v(qbc)[last]
    let high[2] = 1
  end
  if v(qd)[last] > v(qbd)[last]
    let high[3] = 1
  end
  let codes = trial - high*2^bit
  destroy all
  let bit = bit - 1
end

let code_ref   = codes[0]
let code_low   = codes[1]
let code_high  = codes[2]
let code_prbs  = codes[3]
let cal_code_spread = floor(vecmax(codes) - vecmin(codes) + 0.5)
let cal_codes_at_limit = 0
let j = 0
while j < 4
  if codes[j] < 0.5
    let cal_codes_at_limit = cal_codes_at_limit + 1
  end
  if codes[j] > 126.5
    let cal_codes_at_limit = cal_codes_at_limit + 1
  end
  let j = j + 1
end
echo "cal_code_ref = $&code_ref"
echo "cal_code_inp_low = $&code_low"
echo "cal_code_inp_high = $&code_high"
echo "cal_code_inp_prbs = $&code_prbs"
echo "cal_code_spread = $&cal_code_spread"
echo "cal_codes_at_limit = $&cal_codes_at_limit"

* ---------------------------------------------------------------------------
* vref movement with the found codes
* ---------------------------------------------------------------------------

tran 2p 20n
let span = time ge 4n
let shift_low  = vecmax(abs(v(vrefb) - v(vrefa))*span)
let shift_high = vecmax(abs(v(vrefc) - v(vrefa))*span)
let shift_prbs = vecmax(abs(v(vrefd) - v(vrefa))*span)
let cal_vref_shift_mv = 1000*shift_low
if shift_high > shift_low
  let cal_vref_shift_mv = 1000*shift_high
end
if 1000*shift_prbs > cal_vref_shift_mv
  let cal_vref_shift_mv = 1000*shift_prbs
end
let cal_vref_shift_low_mv  = 1000*shift_low
let cal_vref_shift_high_mv = 1000*shift_high
let cal_vref_shift_prbs_mv = 1000*shift_prbs
echo "cal_vref_shift_low_mv = $&cal_vref_shift_low_mv"
echo "cal_vref_shift_high_mv = $&cal_vref_shift_high_mv"
echo "cal_vref_shift_prbs_mv = $&cal_vref_shift_prbs_mv"
echo "cal_vref_shift_mv = $&cal_vref_shift_mv"
.endc

.end
