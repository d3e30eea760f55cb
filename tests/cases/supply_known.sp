* supply bench on the stand-in, whose OUT moves with AVDD by 0.5 at DC and by -1.5 times AVDD differentiated with
* 1 us: a 1 mV step in 1 ns first pulls OUT down 0.99925 mV and then leaves it 0.5 mV up, and at 1 MHz OUT moves
* by |0.5 - 1.5 j6.2832/(1 + j6.2832)| = 0.99069 mV per mV. Against 0.133559 mV/fC in physics mode and 2.67117 mV/fC
* in test mode that is -7.4817 and -0.37409 fC per mV for the step, and 7.4176 and 0.37088 fC per mV at 1 MHz. No
* charge enters IN, so the charge read across Cf stays at zero.
* expect charge_step_physics_fc_per_mv 0 0.005
* expect charge_step_physics_abs_fc_per_mv 0 0.005
* expect baseline_step_physics_mv_per_mv 0.5 0.002
* expect out_step_physics_fc_per_mv -7.4817 0.04
* expect charge_1mhz_physics_fc_per_mv 0 0.005
* expect baseline_1mhz_physics_mv_per_mv 0.99069 0.002
* expect out_1mhz_physics_fc_per_mv 7.4176 0.04
* expect charge_step_test_fc_per_mv 0 0.005
* expect charge_step_test_abs_fc_per_mv 0 0.005
* expect baseline_step_test_mv_per_mv 0.5 0.002
* expect out_step_test_fc_per_mv -0.37409 0.002
* expect charge_1mhz_test_fc_per_mv 0 0.005
* expect baseline_1mhz_test_mv_per_mv 0.99069 0.002
* expect out_1mhz_test_fc_per_mv 0.37088 0.002
.include standin_crrc.spice
.include ../../benches/supply.sp
.param standin_supply=0.5 standin_supply_fast=-1.5
