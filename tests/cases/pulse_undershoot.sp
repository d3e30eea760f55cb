* pulse bench on the CR-RC stand-in less 5 % of the charge step decaying with 250 ns, as a pole-zero network
* with Rpz Cpz short of Rf Cf leaves it: OUT undershoots to -3.452 % of its peak 330 ns after the centre of the
* charge, which the residual must give as 3.452 %
* expect residual_physics_pct 3.452 0.03
* expect residual_test_pct 3.452 0.03
.include standin_crrc.spice
.include ../../benches/pulse.sp
.param standin_tail=-0.05
