* supply bench on the stand-in with the signs of supply_known turned: the step's largest deviation at OUT is now
* upward
* expect charge_step_physics_fc_per_mv 0 0.005
* expect charge_step_physics_abs_fc_per_mv 0 0.005
* expect baseline_step_physics_mv_per_mv -0.5 0.002
* expect out_step_physics_fc_per_mv 7.4817 0.04
* expect charge_step_test_fc_per_mv 0 0.005
* expect charge_step_test_abs_fc_per_mv 0 0.005
* expect baseline_step_test_mv_per_mv -0.5 0.002
* expect out_step_test_fc_per_mv 0.37409 0.002
.include standin_crrc.spice
.include ../../benches/supply.sp
.param standin_supply=-0.5 standin_supply_fast=1.5
