* supply bench on a stand-in whose FC does not move with the charge, so no input charge can be scaled
* expect-fail
.include standin_crrc.spice
.include ../../benches/supply.sp
.param standin_fc_gain=0
