* overload bench on a stand-in whose OUT never moves: the probe alone gives no height, which must fail
* expect-fail
.include standin_crrc.spice
.include ../../benches/overload.sp
.param standin_scale=0
