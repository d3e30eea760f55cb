* wake bench on the stand-in with the baseline offset decaying with 3 us, as behind a slow supply: 0.1 V
* exp(-x/3 us) is still 4.6 mV above its end 9 to 9.5 us after the wake request, and comes within 2 mV of
* that settled value at x = 8.147 us, 8.165 us after the request. The test-mode baseline cycle starts from
* 58 % of the offset, after the probe cycles' short wakes and sleeps, and settles at 7.571 us. Only the
* baseline is outside its limit at READY.
* expect wake_physics_us 8.165 0.01
* expect wake_test_us 7.571 0.01
* expect ready_unsettled 1 0
.include standin_crrc.spice
.include ../../benches/wake.sp
.param standin_baseline_tau=3u
