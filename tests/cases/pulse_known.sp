* pulse bench on the CR-RC stand-in, whose idle pole-zero devices give Rf Cf over Rpz Cpz of 1.05 in physics
* mode and 2 in test mode
* expect peak_1pc_mv 133.56 0.4
* expect peaking_physics_ns 40.21 0.3
* expect peaking_test_ns 40.21 0.3
* expect residual_physics_pct 0.589 0.02
* expect residual_test_pct 0.589 0.02
* expect double_shower_pct 0 0.02
* expect pz_ratio_physics 1.05 0.001
* expect pz_ratio_test 2 0.002
.include standin_crrc.spice
.include ../../benches/pulse.sp
