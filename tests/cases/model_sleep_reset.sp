* model states on a typed card: OUT at AVSS in sleep, the bias rising with tau_bias = 20 ns after ENABLE at
* 100 ns towards the baseline of 3.3 - 2.3 V, a 1 pC charge at 500 ns under RESET that leaves OUT at its
* baseline, and the same charge at 1500 ns after RESET has opened
* expect out_asleep 0 0.001
* expect out_rising 0.6321 0.005
* expect out_awake 1.0 0.001
* expect reset_height 0 0.002
* expect open_height 0.1 0.09
.model arbpulse_typed arbpulse_model (vlogic=1.2 tau_bias=20n out_drop=2.3)
vsupply avdd 0 3.3
venable enable 0 pwl(0 0 100n 0 101n 1.2)
vreset reset 0 pwl(0 1.2 1000n 1.2 1001n 0)
vmode mode 0 1.2
vgain gain 0 0
cpad in avdd 100p
cout out 0 2p
icharge 0 in pulse(0 0.1m 500n 1n 1n 9n 1000n 2)
nchannel in out avdd 0 enable reset mode gain arbpulse_typed
.control
pre_osdi $ROOT/build/model/arbpulse.osdi
tran 0.5n 2000n 0 0.5n
meas tran out_asleep avg v(out) from=50n to=90n
meas tran out_rising find v(out) at=120.5n
meas tran out_awake avg v(out) from=900n to=990n
meas tran reset_top max v(out) from=500n to=900n
meas tran open_top max v(out) from=1500n to=1800n
let reset_height = reset_top - out_awake
let open_height = open_top - out_awake
let awake_at_rise = v(nchannel#awake)
meas tran bias_rising find v(nchannel#awake) at=120.5n
meas tran bias_start find v(nchannel#awake) at=100.5n
print out_asleep out_rising out_awake reset_height open_height bias_rising bias_start
.endc
