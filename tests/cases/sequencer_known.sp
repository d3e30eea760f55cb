* sequencer bench on the stand-in, whose baseline settles with 0.3 us and gain with 0.2 us after ENABLE, so
* both are within their limits at READY: 0.1 V exp(-2.375 us/0.3 us) is 0.04 mV
* expect failures 0 0
.include standin_channel.spice
.include ../../benches/sequencer_check.sp
.param standin_baseline_tau=0.3u
