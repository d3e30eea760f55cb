* the channel on transistors at 1 pC, physics mode, low gain, on the pulse bench's fixture and pad
* The deck is included after the corner's header, the standard cells and the cells. It writes channel.raw.
.include $ROOT/benches/fixture.spice
.include $ROOT/ip/arbpulse.spice

.param cdet=100p

* asleep, physics mode at low gain
venable enable_in 0 0
vprecharge precharge_in 0 {dvdd}
vreset reset_in 0 {dvdd}
vmode mode_in 0 {dvdd}
vgain gain_in 0 0

* one shower of 1 pC centred at 105.5 ns
icharge 0 in pulse(0 0.1m 100n 1n 1n 9n 1)

xdut in out avdd 0 dvdd enable precharge reset reset mode gain arbpulse

.include $ROOT/benches/awake.spice

.control
save v(out)
tran 0.1n 520n 0 0.5n
write channel.raw v(out)
.endc
