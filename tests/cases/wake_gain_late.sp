* wake bench on the stand-in with the gain settling with 0.39 us: 1 - 0.5 exp(-x/0.39 us) comes within 2 % of
* the settled gain 1.255 us after ENABLE, which is 0.018 us after the wake request, and a probe peaks about
* 0.045 us after it starts, so the probes from 1.3 us on pass and those at 1.0, 1.1 and 1.2 us fail after READY
* expect wake_physics_us 1.3 0.001
* expect wake_test_us 1.3 0.001
* expect ready_unsettled 3 0
.include standin_crrc.spice
.include ../../benches/wake.sp
.param standin_baseline_tau=0.15u standin_gain_tau=0.39u
