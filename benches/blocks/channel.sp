channel loss and crosstalk of the generated ladder
* ---------------------------------------------------------------------------
* channel.sp    loss and crosstalk of the channel ladder
* ---------------------------------------------------------------------------

.include $ROOT/build/channel/channel.spice

* Victim driven, every other port in 50 ohm
Vsource source 0 dc 0 ac 1
Rv_near source v_near 50
Ra_near a_near 0 50
Rb_near b_near 0 50
Ra_far  a_far  0 50
Rv_far  v_far  0 50
Rb_far  b_far  0 50
Xtrio a_near v_near b_near a_far v_far b_far 0 toulane_channel3

* Clock line alone
Vclock clock_source 0 dc 0 ac 1
Rc_near clock_source c_near 50
Rc_far  c_far 0 50
Xclock c_near c_far 0 toulane_channel1

.control
set num_threads=1
ac lin 8 0.5g 4g

* S = 2 V / Vsource, so add 6.02 dB to each voltage
meas ac far_db   find vdb(v_far)  at=1e9
meas ac next_db  find vdb(a_near) at=1e9
meas ac fext_db  find vdb(a_far)  at=1e9
meas ac clock_db find vdb(c_far)  at=1e9
let s21_1ghz_db       = far_db + 6.0206
let next_1ghz_db      = next_db + 6.0206
let fext_1ghz_db      = fext_db + 6.0206
let clock_s21_1ghz_db = clock_db + 6.0206
print s21_1ghz_db next_1ghz_db fext_1ghz_db clock_s21_1ghz_db
.endc
.end
