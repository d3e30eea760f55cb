* wake bench on the stand-in with the baseline offset decaying with 3 us, as behind a slow supply: 0.1 V
* exp(-x/3 us) is still 0.12 mV above its end 20 to 20.5 us after the wake request, and comes within 2 mV of
* that settled value at x = 11.564 us, which a settled value taken 4.2 to 4.5 us after the request would hide.
* ENABLE rises 0.016 us after the request. The test-mode cycles start from 74 % of the offset after 3.5 us of
* sleep, so they settle at 10.720 us.
* expect wake_physics_us 11.580 0.01
* expect wake_test_us 10.720 0.01
.include standin_crrc.spice
.include ../../benches/wake.sp
.param standin_baseline_tau=3u
