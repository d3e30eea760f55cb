* bias release bench on a stand-in that has no bias filters to probe
* expect-fail
.include standin_crrc.spice
.include ../../benches/bias_release.sp
