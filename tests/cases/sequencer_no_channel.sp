* sequencer bench with no channel to drive, which must fail
* expect-fail
.include ../../benches/sequencer_check.sp
