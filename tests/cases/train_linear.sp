* pile-up measure: OUT is exactly the superposition of a linear single response, so every error is zero
* and each walk is 38.3889 mV per pC of the bunch before (the mean of its tail 325 to 329.5 ns after its
* start); the run on transistors is the same OUT
* expect worst_error_pct 0 1e-6
* expect rms_error_pct 0 1e-6
* expect worst_walk_mv 191.9444 0.001
* expect rms_walk_mv 106.3518 0.001
* expect memory_tail_pct 0 1e-6
* expect worst_difference_pct 0 1e-6
* expect difference_limit_pct 2 0
* expect meets_limit 1 0
* expect walk_0 0 1e-6
* expect walk_3 57.5833 0.001
* expect walk_8 191.9444 0.001
* expect peak_2 230 0.001
* expect charge_8 1 1e-6
.include train_signals.spice
.param scale2=1 scale6=1 fall=450n single_fall=450n
.control
set bunches = 10
alter @vwexact[dc] = 1
tran 0.5n 3.4u 0 0.5n
write channel.raw v(out) v(charge)
set train_plot = $curplot
alter @vwexact[dc] = 0
alter @vwsingle[dc] = 1
tran 0.5n 2.6u 0 0.5n
set single_plot = $curplot
set channel_raw = channel.raw
source $ROOT/model/train.ngs
setplot $bunch_plot
let walk_0 = walk_mv[0]
let walk_3 = walk_mv[3]
let walk_8 = walk_mv[8]
let peak_2 = peak_mv[2]
let charge_8 = charge_pc[8]
print walk_0 walk_3 walk_8 peak_2 charge_8
.endc
