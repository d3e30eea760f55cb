* pile-up measure: the single response falls over 2.4 us, so 5.854 % of its peak (its level 2309.5 ns after
* the bunch) lies beyond the seven bunches of the superposition
* expect memory_tail_pct 5.854167 0.0001
* expect worst_walk_mv 191.9444 0.001
.include train_signals.spice
.param scale2=1 scale6=1 fall=450n single_fall=2400n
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
alter @vwexact[dc] = 1
tran 0.5n 3.4u 0 0.5n
set train_plot = $curplot
set channel_raw = channel.raw
source $ROOT/model/train.ngs
.endc
