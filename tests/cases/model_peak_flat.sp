* model peak measure: the channel's OUT holds its baseline, so no error can be taken and the measure must fail
* expect-fail
vout out 0 pwl(0 1 100n 1 150n 1.1 300n 1 520n 1)
.control
alter @vout[pwl] = [ 0 1 520n 1 ]
tran 0.1n 520n
write channel.raw v(out)
alter @vout[pwl] = [ 0 1 100n 1 150n 1.1 300n 1 520n 1 ]
tran 0.1n 520n
write model.raw v(out)
set channel_raw = channel.raw
set model_raw = model.raw
source $ROOT/model/peak.ngs
.endc
