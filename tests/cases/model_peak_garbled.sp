* model peak measure: the model's raw file holds no v(out), so the measure must fail
* expect-fail
vout out 0 pwl(0 1 100n 1 150n 1.1 300n 1 520n 1)
.control
tran 0.1n 520n
write channel.raw v(out)
write model.raw i(vout)
set channel_raw = channel.raw
set model_raw = model.raw
source $ROOT/model/peak.ngs
.endc
