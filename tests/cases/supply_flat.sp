* supply bench on a stand-in that gives no pulse, so no charge can be scaled
* expect-fail
.include standin_crrc.spice
.include ../../benches/supply.sp
.param standin_scale=0
