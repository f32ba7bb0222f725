pad_overshoot receive pad excursions of the driven coupled trio
* ---------------------------------------------------------------------------
* pad_overshoot.sp    receive pad peak and trough, own and crosstalk
* ---------------------------------------------------------------------------

.include $ROOT/build/channel/channel.spice

* ---------------------------------------------------------------------------
* Supply and patterns
* ---------------------------------------------------------------------------

Vdd   vdd 0 {vdd}

* Each source is the inverse of its pad, because a kit inverter stands
* ahead of every driver. Both aggressors carry the same pattern, the worst
* case for the victim. Events at the pads
*   3 ns    victim rises, aggressors low       own overshoot
*   5 ns    aggressors rise on a high victim   crosstalk peak
*   7 ns    aggressors fall on a high victim
*   9 ns    victim falls, aggressors low       own undershoot
*   11 ns   aggressors rise on a low victim
*   13 ns   aggressors fall on a low victim    crosstalk trough
*   15 ns   victim rises
*   17 ns   aggressors rise 100 ps before the victim falls
*   19 ns   aggressors fall 100 ps before the victim rises
Vvic  vics  0 PWL(0 {vdd} 3n {vdd} 3.04n 0 9n 0 9.04n {vdd} 15n {vdd} 15.04n 0
+                 17n 0 17.04n {vdd} 19n {vdd} 19.04n 0)
Vagg  aggs  0 PWL(0 {vdd} 5n {vdd} 5.04n 0 7n 0 7.04n {vdd} 11n {vdd} 11.04n 0
+                 13n 0 13.04n {vdd} 16.9n {vdd} 16.94n 0 18.9n 0 18.94n {vdd})

* ---------------------------------------------------------------------------
* Drivers
* ---------------------------------------------------------------------------

* Every lane of the slice has the same driver, so the neighbours are
* driven by it too.
Rvic  vics  vicg  1k
Xvp   vicin vicg  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvn   vicin vicg  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvic  vicin vnear vdd 0 tx_driver

Ragg  aggs  aggg  1k
Xap   aggin aggg  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xan   aggin aggg  0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xagg1 aggin anear vdd 0 tx_driver
Xagg2 aggin bnear vdd 0 tx_driver

* ---------------------------------------------------------------------------
* Channel and receivers
* ---------------------------------------------------------------------------

Xchan anear vnear bnear afar vfar bfar 0 toulane_channel3_pads

* Every line ends in a receiver of twelve sampler inputs (about 68 fF each
* in evaluation at the typical corner, the sampler deck's input load) and
* 30 fF of wire.
Cvfar vfar 0 850f
Cafar afar 0 850f
Cbfar bfar 0 850f

.tran 1p 21.5n
.option klu

.control
set num_threads=1
run

meas tran vsup find v(vdd) at=1n

* own edges, aggressors quiet
* The output stage kicks the pad away from the rail it is leaving, so each
* edge window is searched both ways.
meas tran rise_high max v(vfar) from=3n  to=5n
meas tran rise_low  min v(vfar) from=3n  to=5n
meas tran fall_high max v(vfar) from=9n  to=11n
meas tran fall_low  min v(vfar) from=9n  to=11n
let own_high = rise_high
if fall_high > own_high
  let own_high = fall_high
end
let own_low = fall_low
if rise_low < own_low
  let own_low = rise_low
end
let pad_own_overshoot_mv  = (own_high - vsup)*1e3
let pad_own_undershoot_mv = -own_low*1e3

* crosstalk on a settled victim
meas tran xtalk_high max v(vfar) from=5n  to=7n
meas tran xtalk_low  min v(vfar) from=13n to=15n
let pad_crosstalk_high_mv = (xtalk_high - vsup)*1e3
let pad_crosstalk_low_mv  = -xtalk_low*1e3

* whole run after start-up
meas tran pad_peak_v   max v(vfar) from=2.5n to=21.5n
meas tran pad_trough_v min v(vfar) from=2.5n to=21.5n

print pad_peak_v pad_trough_v
print pad_own_overshoot_mv pad_own_undershoot_mv
print pad_crosstalk_high_mv pad_crosstalk_low_mv
.endc

.end
