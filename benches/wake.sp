* arbpulse wake bench
.include fixture.spice
.include sequencer.spice
.include ../ip/arbpulse.spice

.param cdet=120p
.param physics_probe=1p test_probe=50f

* Icarus keeps its time across a reset, so every wake is one cycle of a single transient. Each mode has a
* baseline cycle awake for 10 us, whose first 1.7 us are the reference for the probes and whose end gives
* the settled baseline and gain, then five probe cycles awake for 1.7 us, 3.1 us apart.
*   physics: baseline 0.11 us, probe cycles from 12.11 us
*   test:    baseline 27.61 us, probe cycles from 39.61 us
vwake wake_source 0 pwl(0 0 0.11u 0 0.111u {dvdd} 10.11u {dvdd} 10.111u 0 12.11u 0 12.111u {dvdd} 13.81u {dvdd}
+ 13.811u 0 15.21u 0 15.211u {dvdd} 16.91u {dvdd} 16.911u 0 18.31u 0 18.311u {dvdd} 20.01u {dvdd} 20.011u 0
+ 21.41u 0 21.411u {dvdd} 23.11u {dvdd} 23.111u 0 24.51u 0 24.511u {dvdd} 26.21u {dvdd} 26.211u 0 27.61u 0
+ 27.611u {dvdd} 37.61u {dvdd} 37.611u 0 39.61u 0 39.611u {dvdd} 41.31u {dvdd} 41.311u 0 42.71u 0 42.711u {dvdd}
+ 44.41u {dvdd} 44.411u 0 45.81u 0 45.811u {dvdd} 47.51u {dvdd} 47.511u 0 48.91u 0 48.911u {dvdd} 50.61u {dvdd}
+ 50.611u 0 52.01u 0 52.011u {dvdd} 53.71u {dvdd} 53.711u 0)
vmode mode_in 0 pwl(0 {dvdd} 27u {dvdd} 27.01u 0)
vgain gain_in 0 0

* clock bursts on the grid of a free-running 40 MHz clock, from one clock before each wake request up to
* READY, and to HOLD in the probe cycles, whose READY does not reach the channel, and over two clocks after
* each sleep request
vclock1 clock_source clock_1 pulse(0 {dvdd} 0.1u 1n 1n 11.5n 25n 42)
vclock2 clock_1 clock_2 pulse(0 {dvdd} 10.1u 1n 1n 11.5n 25n 3)
vclock3 clock_2 clock_3 pulse(0 {dvdd} 12.1u 1n 1n 11.5n 25n 30)
vclock4 clock_3 clock_4 pulse(0 {dvdd} 13.8u 1n 1n 11.5n 25n 3)
vclock5 clock_4 clock_5 pulse(0 {dvdd} 15.2u 1n 1n 11.5n 25n 30)
vclock6 clock_5 clock_6 pulse(0 {dvdd} 16.9u 1n 1n 11.5n 25n 3)
vclock7 clock_6 clock_7 pulse(0 {dvdd} 18.3u 1n 1n 11.5n 25n 30)
vclock8 clock_7 clock_8 pulse(0 {dvdd} 20u 1n 1n 11.5n 25n 3)
vclock9 clock_8 clock_9 pulse(0 {dvdd} 21.4u 1n 1n 11.5n 25n 30)
vclock10 clock_9 clock_10 pulse(0 {dvdd} 23.1u 1n 1n 11.5n 25n 3)
vclock11 clock_10 clock_11 pulse(0 {dvdd} 24.5u 1n 1n 11.5n 25n 30)
vclock12 clock_11 clock_12 pulse(0 {dvdd} 26.2u 1n 1n 11.5n 25n 3)
vclock13 clock_12 clock_13 pulse(0 {dvdd} 27.6u 1n 1n 11.5n 25n 42)
vclock14 clock_13 clock_14 pulse(0 {dvdd} 37.6u 1n 1n 11.5n 25n 3)
vclock15 clock_14 clock_15 pulse(0 {dvdd} 39.6u 1n 1n 11.5n 25n 30)
vclock16 clock_15 clock_16 pulse(0 {dvdd} 41.3u 1n 1n 11.5n 25n 3)
vclock17 clock_16 clock_17 pulse(0 {dvdd} 42.7u 1n 1n 11.5n 25n 30)
vclock18 clock_17 clock_18 pulse(0 {dvdd} 44.4u 1n 1n 11.5n 25n 3)
vclock19 clock_18 clock_19 pulse(0 {dvdd} 45.8u 1n 1n 11.5n 25n 30)
vclock20 clock_19 clock_20 pulse(0 {dvdd} 47.5u 1n 1n 11.5n 25n 3)
vclock21 clock_20 clock_21 pulse(0 {dvdd} 48.9u 1n 1n 11.5n 25n 30)
vclock22 clock_21 clock_22 pulse(0 {dvdd} 50.6u 1n 1n 11.5n 25n 3)
vclock23 clock_22 clock_23 pulse(0 {dvdd} 52u 1n 1n 11.5n 25n 30)
vclock24 clock_23 0 pulse(0 {dvdd} 53.7u 1n 1n 11.5n 25n 3)

* A probe comes every 0.5 us from 0.5 us after the first probe cycle's wake request, and the cycles are
* 3.1 us apart, so probe k of cycle c lies 0.5 us - c 100 ns + k 0.5 us after its own request. The cycles
* together probe every 100 ns from 0.1 us to 1.5 us, each probe 0.5 us after the one before it in its cycle.
iphysics 0 in pulse(0 {physics_probe/10n} 12.61u 1n 1n 9n 0.5u)
iphysics_stop 0 in pulse(0 {-physics_probe/10n} 26.61u 1n 1n 9n 0.5u)
itest 0 in pulse(0 {test_probe/10n} 40.11u 1n 1n 9n 0.5u)

* settled probes, 0.4 us before the end of the baseline cycles
iphysics_settled 0 in pulse(0 {physics_probe/10n} 9.71u 1n 1n 9n 1)
itest_settled 0 in pulse(0 {test_probe/10n} 37.21u 1n 1n 9n 1)

xdut in out avdd 0 dvdd enable precharge reset hold mode gain arbpulse
xdrive_hold hold hold_in dvdd_drive 0 sg13g2_buf_1

.control
save v(out) v(ready)
* Steps of up to 5 ns moved the probe heights by at most 0.3 % of the settled height against 2 ns
* (tt, 120 pF), and take 0.63 times the CPU time.
tran 1n 53.72u 0 5n
set tran_plot = $curplot
linearize v(out)
set grid_plot = $curplot

foreach mode 0 1
  * cycles in ns, which are also indexes on the 1 ns grid
  setplot $tran_plot
  let baseline_start = 110 + $mode*27500
  let from = baseline_start*1n
  let to = from + 1.7u
  let settle_from = from + 9u
  let settle_to = from + 9.5u
  let ready_time = 0
  let baseline_time = 0
  meas tran ready_time when v(ready)=0.5 rise=1 from=$&from to=$&to
  meas tran settled avg v(out) from=$&settle_from to=$&settle_to
  let error = abs(v(out) - settled)
  meas tran baseline_time when error=2m cross=last from=$&from to=$&settle_to
  if ready_time < from
    echo "Error: READY did not rise within the probe span"
  end
  if baseline_time < from
    echo "Error: the baseline never left its 2 mV band"
  end
  let ready_delay = ready_time - from
  let baseline_delay = baseline_time - from
  set ready_delay = $&ready_delay
  set baseline_delay = $&baseline_delay
  set baseline_start = $&baseline_start
  set settled = $&settled

  * probe responses, each against the baseline cycle
  setplot $grid_plot
  let baseline_start = $baseline_start
  let baseline_stop = baseline_start + 1699
  let settled_first = baseline_start + 9600
  let settled_last = settled_first + 150
  let settled_height = vecmax(v(out)[$&settled_first,$&settled_last]) - $settled
  if settled_height < 1m
    echo "Error: the settled probe gave no response"
  end

  * gain settled from the probe after the last one outside 2 %
  let latest_miss = 0
  let late_misses = 0
  let cycle = 0
  while cycle < 5
    let cycle_start = baseline_start + 12000 + cycle*3100
    let cycle_stop = cycle_start + 1699
    * Each height is taken from the response's own level at the probe, so a slow difference between this
    * cycle's wake and the baseline cycle's, such as a supply still recovering from the sleep before, drops out.
    let response = v(out)[$&cycle_start,$&cycle_stop] - v(out)[$&baseline_start,$&baseline_stop]
    let probe = 0
    while probe < 3
      let first = 500 - cycle*100 + probe*500
      let last = first + 150
      let height = vecmax(response[$&first,$&last]) - response[$&first]
      if abs(height/settled_height - 1) > 0.02
        if first > latest_miss
          let latest_miss = first
        end
        if first*1n >= $ready_delay
          let late_misses = late_misses + 1
        end
      end
      let probe = probe + 1
    end
    let cycle = cycle + 1
  end
  let gain_delay = (latest_miss + 100)*1n
  * A miss at the last probe leaves the gain unsettled over the whole span, which counts up to the settled
  * probe.
  if latest_miss >= 1500
    let gain_delay = 9600*1n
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
  let ready_us = $ready_delay*1e6
  let baseline_us = $baseline_delay*1e6
  let gain_us = gain_delay*1e6
  if $mode = 0
    let wake_physics_us = wake_delay*1e6
    print wake_physics_us ready_unsettled ready_us baseline_us gain_us
  else
    let wake_test_us = wake_delay*1e6
    print wake_test_us ready_unsettled ready_us baseline_us gain_us
  end
end
.endc
