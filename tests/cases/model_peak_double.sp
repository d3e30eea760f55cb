* model peak measure: the model's pulse twice the channel's
* expect peak_error_pct 100 0.01
* expect model_peak_mv 200 0.001
vout out 0 pwl(0 1 100n 1 150n 1.1 300n 1 520n 1)
.control
tran 0.1n 520n
write channel.raw v(out)
alter @vout[pwl] = [ 0 1 100n 1 150n 1.2 300n 1 520n 1 ]
tran 0.1n 520n
write model.raw v(out)
set channel_raw = channel.raw
set model_raw = model.raw
source $ROOT/model/peak.ngs
.endc
