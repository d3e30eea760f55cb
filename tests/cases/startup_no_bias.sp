* start-up bench on a stand-in that has no bias block to probe
* expect-fail
.include standin_crrc.spice
.include ../../benches/startup.sp
