* start-up bench on the stand-in with the core's PMOS gates slowest: 1 V exp(-t/80 ns) below AVDD comes
* within 1 % of its final value ln(100) x 80 ns = 368.4 ns after ENABLE; on the supply ramp it lags by 8 %
* of its final value, which falls to 1 % ln(8) x 80 ns = 166.4 ns after the ramp ends, at 1166.4 ns
* expect start_ns 368.4 1
* expect ramp_start_ns 1166.4 5
.include standin_startup.spice
.include ../../benches/startup.sp
.param standin_pmos_tau=80n
