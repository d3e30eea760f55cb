* pile-up measure: the train's run holds no v(charge), so the measure must fail
* expect-fail
.include train_signals.spice
.param scale2=1 scale6=1 fall=450n single_fall=450n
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
save v(out)
tran 0.5n 3.4u 0 0.5n
set train_plot = $curplot
set channel_raw = channel.raw
source $ROOT/model/train.ngs
.endc
