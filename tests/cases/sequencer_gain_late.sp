* sequencer bench on the stand-in, whose gain starts at half and settles with 1.5 us from ENABLE. The charge after
* READY peaks about 2.47 us after ENABLE, at 9.6, 3.8 and 4.7 % below the settled gain in wakes 1, 3 and 4.
* The baseline settles with 0.3 us.
* expect failures 3 0
.include standin_channel.spice
.include ../../benches/sequencer_check.sp
.param standin_baseline_tau=0.3u standin_gain_tau=1.5u
