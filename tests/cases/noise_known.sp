* noise bench on the noiseless CR-RC stand-in: only the leakage's 2qI remains, so ENC^2 = 2qI tau e^2 / 8
* for tau = 40 ns, divided by 0.9974 for the 10 ns pulse: 0.01091 fC
* expect enc_test_fc 0.01091 0.0002
.include standin_crrc.spice
.include ../../benches/noise.sp
