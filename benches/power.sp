* arbpulse power bench
.include fixture.spice
.include sequencer.spice
.include ../ip/arbpulse.spice

.param cdet=100p

* Icarus keeps its time across a reset, so the four settings are cycles of 6 us in one transient:
* awake for 2 us from 0.11 us, then asleep; mode and gain change late in each sleep
vwake wake_source 0 pwl(0 0 0.11u 0 0.111u {dvdd} 2.11u {dvdd} 2.111u 0
+ 6.11u 0 6.111u {dvdd} 8.11u {dvdd} 8.111u 0 12.11u 0 12.111u {dvdd} 14.11u {dvdd} 14.111u 0
+ 18.11u 0 18.111u {dvdd} 20.11u {dvdd} 20.111u 0)
vmode mode_in 0 pwl(0 {dvdd} 11.9u {dvdd} 11.91u 0)
vgain gain_in 0 pwl(0 0 5.9u 0 5.91u {dvdd} 11.9u {dvdd} 11.91u 0 17.9u 0 17.91u {dvdd})

* clock bursts, on the grid of a free-running 40 MHz clock
vclock_wake1 clock_source clock_wake2 pulse(0 {dvdd} 0 1n 1n 11.5n 25n 48)
vclock_wake2 clock_wake2 clock_wake3 pulse(0 {dvdd} 6.05u 1n 1n 11.5n 25n 44)
vclock_wake3 clock_wake3 clock_wake4 pulse(0 {dvdd} 12.05u 1n 1n 11.5n 25n 44)
vclock_wake4 clock_wake4 clock_sleep1 pulse(0 {dvdd} 18.05u 1n 1n 11.5n 25n 44)
vclock_sleep1 clock_sleep1 clock_sleep2 pulse(0 {dvdd} 2.05u 1n 1n 11.5n 25n 6)
vclock_sleep2 clock_sleep2 clock_sleep3 pulse(0 {dvdd} 8.05u 1n 1n 11.5n 25n 6)
vclock_sleep3 clock_sleep3 clock_sleep4 pulse(0 {dvdd} 14.05u 1n 1n 11.5n 25n 6)
vclock_sleep4 clock_sleep4 0 pulse(0 {dvdd} 20.05u 1n 1n 11.5n 25n 6)

xdut in out avdd avss dvdd enable precharge reset hold mode gain arbpulse
xdrive_hold hold hold_in dvdd_drive 0 sg13g2_buf_1

* the channel's own AVSS pin
* Sleep current is read here, where all that the channel draws from AVDD and DVDD leaves it in steady sleep.
* The pad's 10 nA enters at IN and leaves through the clamp at the AVDD pin, so the AVDD pin reads the channel's
* own current less the leakage, 3 nA at tt in test mode, and below zero where the channel draws less.
vavss avss 0 0

* Gear integration: with the trapezoidal rule the run at ss_cold stopped with a time step too small when
* MODE switched in sleep. The largest step is 5 ns: with 10 ns the run at ss_cold stopped the same way when
* RESET opened in the third wake-up, once the shaper's reset Miller capacitor was switched there.
.options method=gear

.control
save v(ready) v(avdd) v(dvdd) i(vavdd) i(vlogic) i(vavss)
tran 2n 23.8u 0 5n
foreach cycle 0 1 2 3
  let start = 0.11u + $cycle*6u
  let stop = start + 2u
  meas tran ready_time when v(ready)=0.5 rise=1 from=$&start to=$&stop
  let active_from = ready_time + 0.5u
  let active_to = ready_time + 1u
  let sleep_from = start + 3.5u
  let sleep_to = start + 5.5u
  meas tran avdd_active avg i(vavdd) from=$&active_from to=$&active_to
  meas tran dvdd_active avg i(vlogic) from=$&active_from to=$&active_to
  meas tran avdd_volts avg v(avdd) from=$&active_from to=$&active_to
  meas tran dvdd_volts avg v(dvdd) from=$&active_from to=$&active_to
  meas tran avss_sleep avg i(vavss) from=$&sleep_from to=$&sleep_to
  * the AVDD pin's ammeter points into the channel, the logic source out of it
  let active_mw = (avdd_volts*avdd_active - dvdd_volts*dvdd_active)*1e3
  let sleep_ua = avss_sleep*1e6
  print active_mw sleep_ua
end
.endc
