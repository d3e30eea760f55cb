* the model over the whole train, physics mode, low gain, 100 pF pad, against the superposition of its own
* single-bunch response and against the first ten bunches on transistors (channel.raw), by model/train.ngs
* The deck is included after the corner's header and the fitted model card, with stimulus.spice in its
* folder. The fixture's logic buffers are ideal here, so that the 1 ms run does not spend its time on their
* transistors; the model draws no current from them. Bunch n (from 0) starts at 100 ns + n times 330 ns.
.subckt sg13g2_buf_1 X A VDD VSS
eideal X VSS A VSS 1
.ends sg13g2_buf_1
.include $ROOT/benches/fixture.spice

.param cdet=100p

* asleep, physics mode at low gain
venable enable_in 0 0
vprecharge precharge_in 0 {dvdd}
vreset reset_in 0 {dvdd}
vmode mode_in 0 {dvdd}
vgain gain_in 0 0

.include stimulus.spice
gtrain 0 in stimulus 0 1
isingle 0 in pulse(0 0 100n 1n 1n 9n 1)

nchannel in out avdd 0 enable reset mode gain arbpulse_fit

.include $ROOT/benches/awake.spice

.control
set nobreak

* single bunch of 1 pC
alter @gtrain[gain] = 0
alter @isingle[pulse] = [ 0 0.1m 100n 1n 1n 9n 1 ]
save v(out)
tran 0.5n 2.6u 0 0.5n
set single_plot = $curplot

* the train
alter @gtrain[gain] = 1
alter @isingle[pulse] = [ 0 0 100n 1n 1n 9n 1 ]
save v(out) v(charge)
tran 0.5n $train_stop 0 0.5n
set train_plot = $curplot

set channel_raw = channel.raw
source $ROOT/model/train.ngs
.endc
