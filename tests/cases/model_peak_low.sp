* model peak measure: the model's pulse 9.8 % below the channel's, each peaking at its own time
* expect peak_error_pct 9.8 0.001
* expect model_peak_mv 90.2 0.001
* expect channel_peak_mv 100 0.001
* expect peaking_ns 44.5 0.05
* expect channel_peaking_ns 54.5 0.05
vout out 0 pwl(0 1 100n 1 160n 1.1 300n 1 520n 1)
.control
tran 0.1n 520n
write channel.raw v(out)
alter @vout[pwl] = [ 0 1 100n 1 150n 1.0902 300n 1 520n 1 ]
tran 0.1n 520n
write model.raw v(out)
set channel_raw = channel.raw
set model_raw = model.raw
source $ROOT/model/peak.ngs
.endc
