* the channel on transistors over the first ten bunches of the train, physics mode, low gain, 100 pF pad
* The deck is included after the corner's header, the standard cells and the cells, with stimulus.spice in
* its folder. It writes channel.raw.
.include $ROOT/benches/fixture.spice
.include $ROOT/ip/arbpulse.spice

.param cdet=100p

* asleep, physics mode at low gain
venable enable_in 0 0
vprecharge precharge_in 0 {dvdd}
vreset reset_in 0 {dvdd}
vmode mode_in 0 {dvdd}
vgain gain_in 0 0

.include stimulus.spice
gtrain 0 in stimulus 0 1

xdut in out avdd 0 dvdd enable precharge reset reset mode gain arbpulse

.include $ROOT/benches/awake.spice

.control
save v(out) v(charge)
tran 0.5n 3.4u 0 0.5n
write channel.raw v(out) v(charge)
.endc
