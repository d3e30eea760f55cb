* pulse bench on the CR-RC stand-in without the core's pole-zero devices: the ratios must be left out while
* the pulse figures stand
* expect peak_1pc_mv 133.56 0.4
* expect-absent pz_ratio_physics
* expect-absent pz_ratio_test
.include standin_crrc.spice
.include ../../benches/pulse.sp
.param standin_devices=0
