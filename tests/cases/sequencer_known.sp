* sequencer bench on the stand-in, whose baseline settles with 0.15 us and gain with 0.2 us after ENABLE, so
* both are within their limits at READY, 0.975 us after ENABLE: 0.1 V exp(-0.975 us/0.15 us) is 0.15 mV
* expect failures 0 0
.include standin_channel.spice
.include ../../benches/sequencer_check.sp
.param standin_baseline_tau=0.15u
