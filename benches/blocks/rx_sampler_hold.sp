sampler output held through precharge
* ---------------------------------------------------------------------------
* rx_sampler_hold.sp    sampler output held through precharge
* ---------------------------------------------------------------------------

* The input swings rail to rail through 51 ohm, as the pad does, and moves
* to the next bit at a different point of each precharge. A latch that lets
* the precharge race of the comparator through shows as a flipped q.

Vdd    vdd    0 {vdd}
Vrefs  vrefs  0 {vdd/2}
Rref   vrefs  vref 500
Xvref  vref   0 rx_vrefcap

* clock, 500 MHz with 40 ps edges through 100 ohm
Vck    cks    0 PULSE(0 {vdd} 0.5n 40p 40p 0.96n 2n)
Rck    cks    clk 100

* data, 0 at even decisions and vdd at odd ones
Vin    ins    0 PWL(0 0 0.950n 0 0.980n {vdd} 3.200n {vdd} 3.230n 0 5.450n 0 5.480n {vdd} 7.700n {vdd} 7.730n 0 9.950n 0 9.980n {vdd} 10.950n {vdd} 10.980n 0 13.200n 0 13.230n {vdd} 15.450n {vdd} 15.480n 0 17.700n 0 17.730n {vdd} 19.950n {vdd} 19.980n 0)
Rin    ins    inp 51

* mid code, cal low
Vcal   cal    0 0
Vt0    t0     0 0
Vt1    t1     0 0
Vt2    t2     0 0
Vt3    t3     0 0
Vt4    t4     0 0
Vt5    t5     0 {vdd}

Xdut   inp vref clk cal t0 t1 t2 t3 t4 t5 q qb vdd 0 rx_sampler
Cq     q      0 5f
Cqb    qb     0 5f

.control
set num_threads=1
tran 5p 20.5n

* each decision k is checked from 0.6 ns after its clock edge to just
* before the next one
let flips = 0
let checked = 0
let k = 0
while k lt 10
  let t_from = 0.5e-9 + 2e-9 * k + 0.6e-9
  let t_to = 0.5e-9 + 2e-9 * k + 1.95e-9
  let q_low = -1
  let q_high = -1
  meas tran q_low min v(q) from=$&t_from to=$&t_to
  meas tran q_high max v(q) from=$&t_from to=$&t_to
  if q_low lt 0 and q_high lt 0
    echo "hold measure failed at decision $&k"
    let flips = flips + 100
  end
  let wanted = k - 2 * floor(k / 2)
  if wanted eq 0
    if q_high gt 0.5 * v(vdd)[0]
      let flips = flips + 1
    end
  else
    if q_low lt 0.5 * v(vdd)[0]
      let flips = flips + 1
    end
  end
  let checked = checked + 1
  let k = k + 1
end
echo "sampler_hold_flips = $&flips"
echo "sampler_hold_decisions = $&checked"
.endc
.end
