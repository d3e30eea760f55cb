* sequencer bench on the stand-in, whose baseline offset of 0.1 V decays with 1 us from ENABLE and recovers
* with 1 us asleep. READY comes 2.375 us after ENABLE, where 0.1 V exp(-2.375) is 9.3 mV in wake 1; wakes 3 and 4
* start partly settled and miss by 4.2 and 5.9 mV. The settled references 9 us after the request hold.
* expect failures 3 0
.include standin_channel.spice
.include ../../benches/sequencer_check.sp
.param standin_baseline_tau=1u
