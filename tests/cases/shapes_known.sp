* shapes bench on the CR-RC stand-in: 133.56 mV for 1 pC in physics mode, twice that at high gain, 20 times the
* gain in test mode, so 100 fC gives 267.12 mV at low gain and 534.24 mV at high gain; every case peaks at 40.21 ns
* expect peak_mv 133.56 0.4
* expect peak_mv 267.12 0.8
* expect peak_mv 267.12 0.8
* expect peak_mv 534.24 1.6
* expect peaking_ns 40.21 0.3
.include standin_crrc.spice
.include ../../benches/shapes.sp
