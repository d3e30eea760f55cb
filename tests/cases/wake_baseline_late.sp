* wake bench on the stand-in with the baseline offset decaying with 0.8 us: 0.1 V exp(-x/0.8 us) comes within
* 2 mV of the settled value at x = 0.8 us ln(50) = 3.130 us, and ENABLE rises 0.016 us after the wake request,
* so the baseline settles 3.146 us after it and after READY. The test-mode cycles follow 3.5 us of sleep,
* which leaves 1.3 % of the offset undone, so they settle 0.010 us sooner.
* expect wake_physics_us 3.146 0.005
* expect wake_test_us 3.136 0.005
* expect ready_unsettled 1 0
.include standin_crrc.spice
.include ../../benches/wake.sp
.param standin_baseline_tau=0.8u
