* wake bench on the stand-in with the gain settling with 1 us, which leaves every probe up to 1.5 us outside
* 2 %, so the gain counts as settled only at the settled probe, 9.6 us after the wake request, and the
* six probes from 1.0 us on fail after READY
* expect wake_physics_us 9.6 0.001
* expect wake_test_us 9.6 0.001
* expect ready_unsettled 6 0
.include standin_crrc.spice
.include ../../benches/wake.sp
.param standin_baseline_tau=0.15u standin_gain_tau=1u
