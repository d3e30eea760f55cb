* arbpulse wake-up waveforms for the datasheet
.include fixture.spice
.include sequencer.spice
.include ../ip/arbpulse.spice

.param cdet=100p

* one wake request at 0.11 us in physics mode at low gain, then 1 pC centred at 3.0055 us
vwake wake_source 0 pwl(0 0 0.11u 0 0.111u {dvdd})
vmode mode_in 0 {dvdd}
vgain gain_in 0 0
iprobe 0 in pulse(0 100u 3u 1n 1n 9n 1)

* clock burst, on the grid of a free-running 40 MHz clock
vclock clock_source 0 pulse(0 {dvdd} 0 1n 1n 11.5n 25n 50)

xdut in out avdd 0 dvdd enable precharge reset hold mode gain arbpulse
xdrive_hold hold hold_in dvdd_drive 0 sg13g2_buf_1

.control
save v(wake) v(enable) v(precharge) v(reset) v(hold) v(ready) v(out)
tran 1n 3.5u 0 2n
linearize v(wake) v(enable) v(precharge) v(reset) v(hold) v(ready) v(out)
let time_us = time*1e6
setscale time_us
set wr_singlescale
set wr_vecnames
wrdata wake_trace.txt v(wake) v(enable) v(precharge) v(reset) v(hold) v(ready) v(out)
.endc
