* pulse bench on the CR-RC stand-in
* expect peak_1pc_mv 133.56 0.4
* expect peaking_physics_ns 40.21 0.3
* expect peaking_test_ns 40.21 0.3
* expect residual_physics_pct 0.589 0.02
* expect residual_test_pct 0.589 0.02
* expect double_shower_pct 0 0.02
.include standin_crrc.spice
.include ../../benches/pulse.sp
