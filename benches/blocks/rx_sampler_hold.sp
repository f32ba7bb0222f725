sampler output held through precharge
* ---------------------------------------------------------------------------
* rx_sampler_hold.sp    sampler output held through precharge
* ---------------------------------------------------------------------------

* The input swings rail to rail through 51 ohm, as the pad does, and moves
* to the next bit while the clock is low. Move k is centred
* 0.05 + 0.09*floor(k/2) ns after the 50 % point of the k-th falling clock
* edge, so rising and falling moves each come at ten points from the start
* of precharge to 0.14 ns before the next rising edge, five of them ending in
* its last 0.5 ns. A latch that lets the precharge race of the comparator
* through shows as a flipped q.

* Cvref has the value of rx_vrefcap at the low corner. It is a bench
* element so that the deck also runs where the sampler is the only cell.
Vdd    vdd    0 {vdd}
Vrefs  vrefs  0 {vdd/2}
Rref   vrefs  vref 500
Cvref  vref   0 5.8p

* clock, 500 MHz with 40 ps edges through 100 ohm
Vck    cks    0 PULSE(0 {vdd} 0.5n 40p 40p 0.96n 2n)
Rck    cks    clk 100

* data, 0 at even decisions and vdd at odd ones
Vin    ins    0 PWL(
+ 0 0 1.555n 0 1.585n {vdd} 3.555n {vdd} 3.585n 0 5.645n 0 5.675n {vdd}
+ 7.645n {vdd} 7.675n 0 9.735n 0 9.765n {vdd} 11.735n {vdd} 11.765n 0
+ 13.825n 0 13.855n {vdd} 15.825n {vdd} 15.855n 0 17.915n 0
+ 17.945n {vdd} 19.915n {vdd} 19.945n 0 22.005n 0 22.035n {vdd}
+ 24.005n {vdd} 24.035n 0 26.095n 0 26.125n {vdd} 28.095n {vdd}
+ 28.125n 0 30.185n 0 30.215n {vdd} 32.185n {vdd} 32.215n 0 34.275n 0
+ 34.305n {vdd} 36.275n {vdd} 36.305n 0 38.365n 0 38.395n {vdd}
+ 40.365n {vdd} 40.395n 0 )
Rin    ins    inp 51

* mid code, cal low
Vcal   cal    0 0
Vt0    t0     0 0
Vt1    t1     0 0
Vt2    t2     0 0
Vt3    t3     0 0
Vt4    t4     0 0
Vt5    t5     0 0
Vt6    t6     0 {vdd}

Xdut   inp vref clk cal t0 t1 t2 t3 t4 t5 t6 q qb vdd 0 rx_sampler
Cq     q      0 5f
Cqb    qb     0 5f

.control
set num_threads=1
tran 5p 41.6n

* Decision k is checked from 0.6 ns after its clock edge up to the next
* edge's 50 % point, which covers the move that follows it. Decision 20
* follows the last move and is checked up to the end of the run.
let vhalf = 0.5*v(vdd)[0]
let flips = 0
let wrong = 0
let checked = 0
let k = 0
while k lt 21
  let t_from = 0.52e-9 + 2e-9*k + 0.6e-9
  let t_to = 0.52e-9 + 2e-9*k + 2e-9
  if k eq 20
    let t_to = 41.6e-9
  end
  let q_low = -1e30
  let q_high = -1e30
  meas tran q_low min v(q) from=$&t_from to=$&t_to
  meas tran q_high max v(q) from=$&t_from to=$&t_to
  if q_low lt -1e29 or q_high lt -1e29
    echo "error: hold measure failed at decision $&k"
    let flips = flips + 100
  else
    let wanted = k - 2*floor(k/2)
    if q_low lt vhalf and q_high gt vhalf
      let flips = flips + 1
    else
      if wanted eq 0 and q_high gt vhalf
        let wrong = wrong + 1
      end
      if wanted eq 1 and q_low lt vhalf
        let wrong = wrong + 1
      end
    end
  end
  let checked = checked + 1
  let k = k + 1
end

* a decision held at the wrong level also counts against the row
let sampler_hold_flips = flips + wrong
echo "sampler_hold_changes = $&flips"
echo "sampler_hold_wrong = $&wrong"
echo "sampler_hold_flips = $&sampler_hold_flips"
echo "sampler_hold_decisions = $&checked"
.endc
.end
