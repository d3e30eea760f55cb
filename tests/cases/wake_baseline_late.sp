* wake bench on the stand-in with the baseline offset decaying with 0.4 us: 0.1 V exp(-x/0.4 us) comes within
* 2 mV of the settled value at x = 0.4 us ln(50) = 1.565 us, and ENABLE rises 0.018 us after the wake request,
* so the baseline settles 1.583 us after it and after READY. The test-mode baseline cycle follows 1.4 us of
* sleep, which leaves 3.0 % of the offset undone, so it settles 0.012 us sooner.
* expect wake_physics_us 1.583 0.003
* expect wake_test_us 1.571 0.003
* expect ready_unsettled 1 0
.include standin_crrc.spice
.include ../../benches/wake.sp
.param standin_baseline_tau=0.4u
