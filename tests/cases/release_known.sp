* bias release bench on the stand-in, with RESET opening 475 ns after ENABLE
* pfiltered steps by +0.5 mV and ends 0.5 mV above its driver. nfiltered lies 100 mV exp(-t/60 ns) below its
* driver, which is 0.049 mV on average 30 to 5 ns before RESET opens and 0.005 mV 100 to 150 ns after, so it
* steps by -0.2 - 0.005 + 0.049 = -0.156 mV and ends 0.205 mV below its driver, and 0.3 us after ENABLE it is
* 0.674 - 0.049 = 0.625 mV below its level at release. VREF comes within 1 % ln(100) x 50 ns = 230.3 ns after
* ENABLE.
* expect pfiltered_step_mv 0.5 0.01
* expect pfiltered_offset_mv 0.5 0.01
* expect pfiltered_early_mv 0 0.01
* expect nfiltered_step_mv -0.156 0.01
* expect nfiltered_offset_mv -0.205 0.01
* expect nfiltered_early_mv -0.625 0.02
* expect settled_ns 230.3 1
.include standin_release.spice
.include ../../benches/bias_release.sp
