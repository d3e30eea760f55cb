* supply bench on the stand-in with 5 pF from IN to a node that moves twice as far as AVDD, so each mV of AVDD
* pushes 5 fC into the input: +5 fC per mV for the step
* expect charge_step_physics_fc_per_mv 5 0.02
* expect charge_step_physics_abs_fc_per_mv 5 0.02
* expect charge_1mhz_physics_fc_per_mv 5 0.02
* expect charge_step_test_fc_per_mv 5 0.02
* expect charge_step_test_abs_fc_per_mv 5 0.02
* expect charge_1mhz_test_fc_per_mv 5 0.02
.include standin_crrc.spice
.include ../../benches/supply.sp
.param standin_return=5p standin_return_gain=2
