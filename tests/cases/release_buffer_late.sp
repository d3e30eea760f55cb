* bias release bench on the stand-in with the buffer's current, listed after VREF, the last output to settle:
* its level at release is 1 - exp(-445 ns/70 ns) = 0.9983 of its end, so it comes within 1 % of that level
* 70 ns ln(1/(0.01 + 0.99 x 0.0017)) = 311.6 ns after its start, against VREF's 230.3 ns
* expect settled_ns 312 1.5
.include standin_release.spice
.param standin_buffer_tau=70n
.include ../../benches/bias_release.sp
