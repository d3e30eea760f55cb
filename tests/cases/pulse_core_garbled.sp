* pulse bench on the CR-RC stand-in whose core lacks one Cpz unit: no ratio may be given from the rest
* expect peak_1pc_mv 133.56 0.4
* expect-absent pz_ratio_physics
* expect-absent pz_ratio_test
.include standin_crrc.spice
.include ../../benches/pulse.sp
.param standin_devices=2
