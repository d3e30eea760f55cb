* start-up bench on the stand-in: VREF comes within 1 % of its final value ln(100) x 50 ns = 230.3 ns after
* ENABLE; on the supply ramp it lags the 1 us ramp (10 ns later at AVDD behind 1 ohm and 10 nF) by 5 %
* of its final value, which falls to 1 % ln(5) x 50 ns = 80.5 ns after the ramp ends, about 1090 ns
* expect start_ns 230.3 1
* expect ramp_start_ns 1090 5
.include standin_startup.spice
.include ../../benches/startup.sp
