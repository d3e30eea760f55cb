* wake bench on the stand-in: baseline offset 0.1 V decaying with 0.6 us and gain with 0.2 us after ENABLE,
* so both settle before READY, which rises 96 clocks after the wake request
* expect wake_physics_us 2.393 0.003
* expect wake_test_us 2.393 0.003
* expect ready_unsettled 0 0
.include standin_crrc.spice
.include ../../benches/wake.sp
