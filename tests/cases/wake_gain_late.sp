* wake bench on the stand-in with the gain settling with 1 us: 1 - 0.5 exp(-x/1 us) at each probe's peak
* stays within 2 % of the settled gain from probe 13 on, 3.25 us after the wake request, and probes 10, 11
* and 12 fail after READY
* expect wake_physics_us 3.25 0.001
* expect wake_test_us 3.25 0.001
* expect ready_unsettled 3 0
.include standin_crrc.spice
.include ../../benches/wake.sp
.param standin_baseline_tau=0.3u standin_gain_tau=1u
