* linearity bench on a stand-in that gives no pulse
* expect-fail
.include standin_crrc.spice
.include ../../benches/linearity.sp
.param standin_scale=0
