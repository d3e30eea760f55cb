* pile-up measure: bunch 2 of OUT is 0.8 times as high as its charge gives and bunch 6 is 1.05 times, so the
* larger error comes first; its magnitude is the worst. The run on transistors is the exact superposition,
* so each difference equals the bunch's error and the ten miss the 2 %.
* expect worst_error_pct 13.04348 0.0001
* expect rms_error_pct 4.42315 0.0001
* expect worst_walk_mv 191.9444 0.001
* expect memory_tail_pct 0 1e-6
* expect worst_difference_pct 13.04348 0.0001
* expect meets_limit 0 0
* expect error_1 0 1e-6
* expect error_2 -13.04348 0.0001
* expect error_3 -1.81818 0.0001
* expect error_6 4.64602 0.0001
* expect error_7 0.78652 0.0001
* expect walk_3 46.0667 0.001
* expect difference_2 -13.04348 0.0001
* expect difference_6 4.64602 0.0001
.include train_signals.spice
.param scale2=0.8 scale6=1.05 fall=450n single_fall=450n
.control
set bunches = 10
alter @vwexact[dc] = 1
tran 0.5n 3.4u 0 0.5n
write channel.raw v(out) v(charge)
alter @vwexact[dc] = 0
alter @vwsingle[dc] = 1
tran 0.5n 2.6u 0 0.5n
set single_plot = $curplot
alter @vwsingle[dc] = 0
alter @vwscaled[dc] = 1
tran 0.5n 3.4u 0 0.5n
set train_plot = $curplot
set channel_raw = channel.raw
source $ROOT/model/train.ngs
setplot $bunch_plot
let error_1 = error_pct[1]
let error_2 = error_pct[2]
let error_3 = error_pct[3]
let error_6 = error_pct[6]
let error_7 = error_pct[7]
let walk_3 = walk_mv[3]
print error_1 error_2 error_3 error_6 error_7 walk_3
setplot $compared_plot
let difference_2 = difference_pct[2]
let difference_6 = difference_pct[6]
print difference_2 difference_6
.endc
