* model peak measure: the model's raw file was never written, so the measure must fail
* expect-fail
vout out 0 pwl(0 1 100n 1 150n 1.1 300n 1 520n 1)
.control
tran 0.1n 520n
write channel.raw v(out)
set channel_raw = channel.raw
set model_raw = nothing.raw
source $ROOT/model/peak.ngs
.endc
