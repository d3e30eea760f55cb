* arbpulse wake bench
.include fixture.spice
.include sequencer.spice
.include ../ip/arbpulse.spice

.param cdet=120p
.param physics_probe=1p test_probe=50f

* Icarus keeps its time across a reset, so every wake is one cycle of a single transient. Each mode has a
* baseline cycle awake for 21 us, whose first 4.5 us are the reference for the probes and whose end gives
* the settled baseline and gain, then two probe cycles awake for 4.5 us. Every sleep lasts 3.5 us.
*   physics: baseline 0.11 us, odd probes 24.61 us, even probes 32.61 us
*   test:    baseline 40.61 us, odd probes 65.11 us, even probes 73.11 us
vwake wake_source 0 pwl(0 0 0.11u 0 0.111u {dvdd} 21.11u {dvdd} 21.111u 0
+ 24.61u 0 24.611u {dvdd} 29.11u {dvdd} 29.111u 0 32.61u 0 32.611u {dvdd} 37.11u {dvdd} 37.111u 0
+ 40.61u 0 40.611u {dvdd} 61.61u {dvdd} 61.611u 0 65.11u 0 65.111u {dvdd} 69.61u {dvdd} 69.611u 0
+ 73.11u 0 73.111u {dvdd} 77.61u {dvdd} 77.611u 0)
vmode mode_in 0 pwl(0 {dvdd} 38.5u {dvdd} 38.51u 0)
vgain gain_in 0 0

* clock bursts, on the grid of a free-running 40 MHz clock
vclock_wake1 clock_source clock_wake2 pulse(0 {dvdd} 0 1n 1n 11.5n 25n 112)
vclock_wake2 clock_wake2 clock_wake3 pulse(0 {dvdd} 24.55u 1n 1n 11.5n 25n 106)
vclock_wake3 clock_wake3 clock_wake4 pulse(0 {dvdd} 32.55u 1n 1n 11.5n 25n 106)
vclock_wake4 clock_wake4 clock_wake5 pulse(0 {dvdd} 40.55u 1n 1n 11.5n 25n 106)
vclock_wake5 clock_wake5 clock_wake6 pulse(0 {dvdd} 65.05u 1n 1n 11.5n 25n 106)
vclock_wake6 clock_wake6 clock_sleep1 pulse(0 {dvdd} 73.05u 1n 1n 11.5n 25n 106)
vclock_sleep1 clock_sleep1 clock_sleep2 pulse(0 {dvdd} 21.05u 1n 1n 11.5n 25n 6)
vclock_sleep2 clock_sleep2 clock_sleep3 pulse(0 {dvdd} 29.05u 1n 1n 11.5n 25n 6)
vclock_sleep3 clock_sleep3 clock_sleep4 pulse(0 {dvdd} 37.05u 1n 1n 11.5n 25n 6)
vclock_sleep4 clock_sleep4 clock_sleep5 pulse(0 {dvdd} 61.55u 1n 1n 11.5n 25n 6)
vclock_sleep5 clock_sleep5 0 pulse(0 {dvdd} 69.55u 1n 1n 11.5n 25n 6)

* probe k of a probe cycle lies k * 0.25 us after its wake request, odd k in the first cycle and even k in
* the second; each train of eight is cut off by its negative copy 4 us later
iphysics_odd 0 in pulse(0 {physics_probe/10n} 24.86u 1n 1n 9n 0.5u)
iphysics_odd_stop 0 in pulse(0 {-physics_probe/10n} 28.86u 1n 1n 9n 0.5u)
iphysics_even 0 in pulse(0 {physics_probe/10n} 33.11u 1n 1n 9n 0.5u)
iphysics_even_stop 0 in pulse(0 {-physics_probe/10n} 37.11u 1n 1n 9n 0.5u)
itest_odd 0 in pulse(0 {test_probe/10n} 65.36u 1n 1n 9n 0.5u)
itest_odd_stop 0 in pulse(0 {-test_probe/10n} 69.36u 1n 1n 9n 0.5u)
itest_even 0 in pulse(0 {test_probe/10n} 73.61u 1n 1n 9n 0.5u)
itest_even_stop 0 in pulse(0 {-test_probe/10n} 77.61u 1n 1n 9n 0.5u)

* settled probes, 20.6 us after the baseline cycles' wake requests
iphysics_settled 0 in pulse(0 {physics_probe/10n} 20.71u 1n 1n 9n 1)
itest_settled 0 in pulse(0 {test_probe/10n} 61.21u 1n 1n 9n 1)

xdut in out avdd 0 dvdd enable precharge reset mode gain arbpulse

.control
save v(out) v(ready)
* Steps of up to 5 ns moved the probe heights by at most 0.3 % of the settled height against 2 ns
* (tt, 120 pF), and take 0.63 times the CPU time.
tran 1n 77.7u 0 5n
set tran_plot = $curplot
linearize v(out)
set grid_plot = $curplot

foreach mode 0 1
  * cycles in ns, which are also indexes on the 1 ns grid
  setplot $tran_plot
  let baseline_start = 110 + $mode*40500
  let from = baseline_start*1n
  let to = from + 4.5u
  let settle_from = from + 20u
  let settle_to = from + 20.5u
  meas tran ready_time when v(ready)=0.5 rise=1 from=$&from to=$&to
  meas tran settled avg v(out) from=$&settle_from to=$&settle_to
  let error = abs(v(out) - settled)
  meas tran baseline_time when error=2m cross=last from=$&from to=$&settle_to
  let ready_delay = ready_time - from
  let baseline_delay = baseline_time - from
  set ready_delay = $&ready_delay
  set baseline_delay = $&baseline_delay
  set baseline_start = $&baseline_start
  set settled = $&settled

  * probe responses, each against the baseline cycle
  setplot $grid_plot
  let baseline_start = $baseline_start
  let odd_start = baseline_start + 24500
  let even_start = baseline_start + 32500
  let odd_stop = odd_start + 4499
  let even_stop = even_start + 4499
  let baseline_stop = baseline_start + 4499
  let odd = v(out)[$&odd_start,$&odd_stop] - v(out)[$&baseline_start,$&baseline_stop]
  let even = v(out)[$&even_start,$&even_stop] - v(out)[$&baseline_start,$&baseline_stop]
  let settled_first = baseline_start + 20600
  let settled_last = settled_first + 150
  let settled_height = vecmax(v(out)[$&settled_first,$&settled_last]) - $settled
  if settled_height < 1m
    echo "Error: the settled probe gave no response"
  end

  * gain settled from the probe after the last one outside 2 %
  let gain_delay = 250n
  let late_misses = 0
  let probe = 1
  while probe <= 16
    let first = probe*250
    let last = first + 150
    if probe - 2*floor(probe/2) = 1
      let height = vecmax(odd[$&first,$&last])
    else
      let height = vecmax(even[$&first,$&last])
    end
    if abs(height/settled_height - 1) > 0.02
      let gain_delay = (first + 250)*1n
      if first*1n >= $ready_delay
        let late_misses = late_misses + 1
      end
    end
    let probe = probe + 1
  end

  * READY must not rise before the channel has settled
  if $baseline_delay >= $ready_delay
    let late_misses = late_misses + 1
  end
  let ready_unsettled = late_misses
  let wake_delay = $baseline_delay
  if gain_delay > wake_delay
    let wake_delay = gain_delay
  end
  if $ready_delay > wake_delay
    let wake_delay = $ready_delay
  end
  if $mode = 0
    let wake_physics_us = wake_delay*1e6
    print wake_physics_us ready_unsettled
  else
    let wake_test_us = wake_delay*1e6
    print wake_test_us ready_unsettled
  end
end
.endc
