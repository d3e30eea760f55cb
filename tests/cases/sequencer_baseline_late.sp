* sequencer bench on the stand-in, whose baseline offset of 0.1 V decays with 0.5 us from ENABLE and recovers
* with 0.5 us asleep. READY comes 0.975 us after ENABLE, where 0.1 V exp(-1.95) is 14.2 mV in wake 1; wakes 3
* and 4 start partly settled and miss by 13.6 and 12.3 mV. The settled references 9 us after the request hold.
* expect failures 3 0
.include standin_channel.spice
.include ../../benches/sequencer_check.sp
.param standin_baseline_tau=0.5u
