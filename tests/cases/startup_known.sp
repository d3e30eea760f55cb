* start-up bench on the stand-in: VREF comes within 1 % of its final value ln(100) x 50 ns = 230.3 ns after
* ENABLE; on the supply ramp, which AVDD follows behind 0.1 ohm and 1 nF, it lags the 1 us ramp by 5 %
* of its final value, which falls to 1 % ln(5) x 50 ns = 80.5 ns after the ramp ends, at 1080.5 ns
* expect start_ns 230.3 1
* expect ramp_start_ns 1080.5 5
.include standin_startup.spice
.include ../../benches/startup.sp
