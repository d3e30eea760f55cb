* sequencer bench on the stand-in, whose gain starts at half and settles with 0.6 us from ENABLE. The charge after
* READY peaks about 1.07 us after ENABLE, at 8.5, 7.9 and 6.9 % below the settled gain in wakes 1, 3 and 4.
* The baseline settles with 0.15 us.
* expect failures 3 0
.include standin_channel.spice
.include ../../benches/sequencer_check.sp
.param standin_baseline_tau=0.15u standin_gain_tau=0.6u
