* arbpulse wake bench
.include fixture.spice
.include sequencer.spice
.include ../ip/arbpulse.spice

.param cdet=120p
.param physics_probe=1p test_probe=50f

* Icarus keeps its time across a reset, so every wake is one cycle of a single transient.
* Cycles of 8 us start at 0.11 us: physics baseline, odd and even probes, then the same in test mode.
vwake wake_source 0 pwl(0 0 0.11u 0 0.111u {dvdd} 4.61u {dvdd} 4.611u 0
+ 8.11u 0 8.111u {dvdd} 12.61u {dvdd} 12.611u 0 16.11u 0 16.111u {dvdd} 20.61u {dvdd} 20.611u 0
+ 24.11u 0 24.111u {dvdd} 28.61u {dvdd} 28.611u 0 32.11u 0 32.111u {dvdd} 36.61u {dvdd} 36.611u 0
+ 40.11u 0 40.111u {dvdd} 44.61u {dvdd} 44.611u 0)
vmode mode_in 0 pwl(0 {dvdd} 22u {dvdd} 22.01u 0)
vgain gain_in 0 0

* probe k of a cycle lies k * 0.25 us after its wake request, odd k in the second cycle and even k
* in the third; each train of eight is cut off by its negative copy 4 us later
iphysics_odd 0 in pulse(0 {physics_probe/10n} 8.36u 1n 1n 9n 0.5u)
iphysics_odd_stop 0 in pulse(0 {-physics_probe/10n} 12.36u 1n 1n 9n 0.5u)
iphysics_even 0 in pulse(0 {physics_probe/10n} 16.61u 1n 1n 9n 0.5u)
iphysics_even_stop 0 in pulse(0 {-physics_probe/10n} 20.61u 1n 1n 9n 0.5u)
itest_odd 0 in pulse(0 {test_probe/10n} 32.36u 1n 1n 9n 0.5u)
itest_odd_stop 0 in pulse(0 {-test_probe/10n} 36.36u 1n 1n 9n 0.5u)
itest_even 0 in pulse(0 {test_probe/10n} 40.61u 1n 1n 9n 0.5u)
itest_even_stop 0 in pulse(0 {-test_probe/10n} 44.61u 1n 1n 9n 0.5u)

xdut in out avdd 0 dvdd enable precharge reset mode gain arbpulse

.control
save v(out) v(ready)
tran 1n 44.7u 0 2n
set tran_plot = $curplot
linearize v(out)
set grid_plot = $curplot

foreach mode 0 1
  * cycles in ns, which are also indexes on the 1 ns grid
  setplot $tran_plot
  let baseline_start = 110 + $mode*24000
  let from = baseline_start*1n
  let to = from + 4.5u
  let settle_from = from + 4.2u
  meas tran ready_time when v(ready)=0.5 rise=1 from=$&from to=$&to
  meas tran settled avg v(out) from=$&settle_from to=$&to
  let error = abs(v(out) - settled)
  meas tran baseline_time when error=2m cross=last from=$&from to=$&to
  let ready_delay = ready_time - from
  let baseline_delay = baseline_time - from
  set ready_delay = $&ready_delay
  set baseline_delay = $&baseline_delay
  set baseline_start = $&baseline_start

  * probe responses, each against the baseline cycle
  setplot $grid_plot
  let baseline_start = $baseline_start
  let odd_start = baseline_start + 8000
  let even_start = baseline_start + 16000
  let odd_stop = odd_start + 4499
  let even_stop = even_start + 4499
  let baseline_stop = baseline_start + 4499
  let odd = v(out)[$&odd_start,$&odd_stop] - v(out)[$&baseline_start,$&baseline_stop]
  let even = v(out)[$&even_start,$&even_stop] - v(out)[$&baseline_start,$&baseline_stop]
  let settled_height = vecmax(even[4000,4150])
  if settled_height < 1m
    echo "Error: the settled probe gave no response"
  end

  * gain settled from the probe after the last one outside 2 %; probe 16 is the settled gain
  let gain_delay = 250n
  let late_misses = 0
  let probe = 1
  while probe < 16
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
