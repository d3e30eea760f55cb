* pulse bench on a stand-in that gives no pulse
* expect-fail
.include standin_crrc.spice
.include ../../benches/pulse.sp
.param standin_scale=0
