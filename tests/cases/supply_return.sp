* supply bench on the stand-in with 5 pF from IN to AVSS: IN follows AVDD, so each mV of AVDD takes 5 fC from the
* input, -5 fC per mV for the step and 5 fC per mV at 1 MHz in both modes. The settled baseline stays, but at 1 MHz
* the charge itself reaches OUT through the 40 ns CR-RC, |j0.2513/(1 + j0.2513)^2| = 0.2364: 0.364 V/pC times
* 0.2364 times 5 fC is 0.4303 mV per mV in physics mode and twenty times that in test mode, 3.2215 fC per mV in
* both modes
* expect charge_step_physics_fc_per_mv -5 0.02
* expect charge_step_physics_abs_fc_per_mv 5 0.02
* expect baseline_step_physics_mv_per_mv 0 0.002
* expect charge_1mhz_physics_fc_per_mv 5 0.02
* expect baseline_1mhz_physics_mv_per_mv 0.4303 0.002
* expect out_1mhz_physics_fc_per_mv 3.2215 0.02
* expect charge_step_test_fc_per_mv -5 0.02
* expect charge_step_test_abs_fc_per_mv 5 0.02
* expect baseline_step_test_mv_per_mv 0 0.002
* expect charge_1mhz_test_fc_per_mv 5 0.02
* expect baseline_1mhz_test_mv_per_mv 8.605 0.04
* expect out_1mhz_test_fc_per_mv 3.2215 0.02
.include standin_crrc.spice
.include ../../benches/supply.sp
.param standin_return=5p
