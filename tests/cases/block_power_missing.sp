* block power bench with no shaper: the run must fail
* expect-fail
.include standin_blocks.spice
.include ../../benches/block_power.sp
