* start-up bench on the stand-in with the core's NMOS gates slowest: 1.5 V (1 - exp(-t/80 ns)) comes within
* 1 % of its final value ln(100) x 80 ns = 368.4 ns after ENABLE, and 166.4 ns after the supply ramp ends
* expect start_ns 368.4 1
* expect ramp_start_ns 1166.4 5
.include standin_startup.spice
.include ../../benches/startup.sp
.param standin_nmos_tau=80n
