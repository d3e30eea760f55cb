* wake bench on the stand-in: baseline offset 0.1 V decaying with 0.15 us and gain with 0.1 us after ENABLE,
* so both settle before READY, which rises 40 clocks after the wake request
* expect wake_physics_us 0.993 0.003
* expect wake_test_us 0.993 0.003
* expect ready_unsettled 0 0
.include standin_crrc.spice
.include ../../benches/wake.sp
.param standin_baseline_tau=0.15u standin_gain_tau=0.1u
