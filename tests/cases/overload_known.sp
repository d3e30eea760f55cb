* overload bench on the linear CR-RC stand-in: the overload, sixty times the probe, leaves its own tail at the
* next probe's peak, 14.50 % of the probe (from a convolution of the 10 ns charge with the 40 ns CR-RC), and
* under 0.01 % at the second; the same in both modes
* expect overload_physics_probe_pct 14.50 0.2
* expect overload_physics_probe_pct 0.007 0.01
* expect overload_physics_probe_pct 0 0.01
* expect overload_physics_probe_pct 0 0.01
* expect overload_physics_probe_pct 0 0.01
* expect overload_physics_probe_pct 0 0.01
* expect overload_test_probe_pct 14.50 0.2
* expect overload_test_probe_pct 0.007 0.01
* expect overload_test_probe_pct 0 0.01
* expect overload_test_probe_pct 0 0.01
* expect overload_test_probe_pct 0 0.01
* expect overload_test_probe_pct 0 0.01
.include standin_crrc.spice
.include ../../benches/overload.sp
