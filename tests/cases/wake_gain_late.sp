* wake bench on the stand-in with the gain settling with 1 us: 1 - 0.5 exp(-x/1 us) at each probe's peak
* stays within 2 % of probe 16 from probe 12 on, 3.0 us after the wake request, and probes 10 and 11 fail
* after READY
* expect wake_physics_us 3.0 0.001
* expect wake_test_us 3.0 0.001
* expect ready_unsettled 2 0
.include standin_crrc.spice
.include ../../benches/wake.sp
.param standin_baseline_tau=0.3u standin_gain_tau=1u
