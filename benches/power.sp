* arbpulse power bench
.include fixture.spice
.include sequencer.spice
.include ../ip/arbpulse.spice

.param cdet=100p

* Icarus keeps its time across a reset, so the four settings are cycles of 8 us in one transient:
* awake for 4 us from 0.11 us, then asleep; mode and gain change late in each sleep
vwake wake_source 0 pwl(0 0 0.11u 0 0.111u {dvdd} 4.11u {dvdd} 4.111u 0
+ 8.11u 0 8.111u {dvdd} 12.11u {dvdd} 12.111u 0 16.11u 0 16.111u {dvdd} 20.11u {dvdd} 20.111u 0
+ 24.11u 0 24.111u {dvdd} 28.11u {dvdd} 28.111u 0)
vmode mode_in 0 pwl(0 {dvdd} 15.9u {dvdd} 15.91u 0)
vgain gain_in 0 pwl(0 0 7.9u 0 7.91u {dvdd} 15.9u {dvdd} 15.91u 0 23.9u 0 23.91u {dvdd})

* clock bursts, on the grid of a free-running 40 MHz clock
vclock_wake1 clock_source clock_wake2 pulse(0 {dvdd} 0 1n 1n 11.5n 25n 112)
vclock_wake2 clock_wake2 clock_wake3 pulse(0 {dvdd} 8.05u 1n 1n 11.5n 25n 106)
vclock_wake3 clock_wake3 clock_wake4 pulse(0 {dvdd} 16.05u 1n 1n 11.5n 25n 106)
vclock_wake4 clock_wake4 clock_sleep1 pulse(0 {dvdd} 24.05u 1n 1n 11.5n 25n 106)
vclock_sleep1 clock_sleep1 clock_sleep2 pulse(0 {dvdd} 4.05u 1n 1n 11.5n 25n 6)
vclock_sleep2 clock_sleep2 clock_sleep3 pulse(0 {dvdd} 12.05u 1n 1n 11.5n 25n 6)
vclock_sleep3 clock_sleep3 clock_sleep4 pulse(0 {dvdd} 20.05u 1n 1n 11.5n 25n 6)
vclock_sleep4 clock_sleep4 0 pulse(0 {dvdd} 28.05u 1n 1n 11.5n 25n 6)

xdut in out avdd avss dvdd enable precharge reset mode gain arbpulse

* the channel's own AVSS pin
* Sleep current is read here, where all that the channel draws from AVDD and DVDD leaves it in steady sleep.
* The pad's 10 nA enters at IN and leaves through the clamp at the AVDD pin, so the AVDD pin reads the channel's
* own current less the leakage, 3 nA at tt in test mode, and below zero where the channel draws less.
vavss avss 0 0

.control
save v(ready) v(avdd) v(dvdd) i(vavdd) i(vlogic) i(vavss)
tran 2n 31.8u 0 10n
foreach cycle 0 1 2 3
  let start = 0.11u + $cycle*8u
  let stop = start + 4u
  meas tran ready_time when v(ready)=0.5 rise=1 from=$&start to=$&stop
  let active_from = ready_time + 0.5u
  let active_to = ready_time + 1u
  let sleep_from = start + 5.5u
  let sleep_to = start + 7.5u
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
