* arbpulse overload bench
.include fixture.spice
.include ../ip/arbpulse.spice

.param cdet=100p

* asleep, physics mode at low gain
venable enable_in 0 0
vprecharge precharge_in 0 {dvdd}
vreset reset_in 0 {dvdd}
vmode mode_in 0 {dvdd}
vgain gain_in 0 0

* overload centred at 105.5 ns, probes at the next six bunches from 435.5 ns
ioverload 0 in pulse(0 0 100n 1n 1n 9n 1)
iprobe 0 in pulse(0 0 430n 1n 1n 9n 330n 6)

xdut in out avdd 0 dvdd enable precharge reset reset mode gain arbpulse

.include awake.spice

.control
save v(out)

* Each mode runs the probes alone, then the overload ten times full scale ahead of them. A probe's error is
* the difference of OUT between the two runs at the probe's peak time in the first, over the height of the
* first probe alone, so the overload's tail and any loss of gain that it leaves both count.
foreach physics 1 0
  if $physics = 1
    set mode = physics
    set probe = 1p
    set overload = 60p
  else
    set mode = test
    set probe = 50f
    set overload = 3p
  end
  let level = $physics*$logic_high
  alter vmode dc = $&level
  let amplitude = $probe/10n
  alter @iprobe[pulse] = [ 0 $&amplitude 430n 1n 1n 9n 330n 6 ]

  setplot const
  let probe_times = vector(6)
  let alone = vector(6)
  alter @ioverload[pulse] = [ 0 0 100n 1n 1n 9n 1 ]
  tran 0.1n 2.2u 0 0.5n
  meas tran base avg v(out) from=80n to=100n
  meas tran first_top max v(out) from=430n to=760n
  let probe_height = first_top - base
  if probe_height < 1m
    echo "Error: the probe alone gave no response"
  end
  set probe_height = $&probe_height
  let index = 0
  while index < 6
    let from = 430n + index*330n
    let to = from + 330n
    meas tran probe_time max_at v(out) from=$&from to=$&to
    meas tran probe_level find v(out) at=$&probe_time
    let probe_times[index] = probe_time
    let alone[index] = probe_level
    let index = index + 1
  end

  let amplitude = $overload/10n
  alter @ioverload[pulse] = [ 0 $&amplitude 100n 1n 1n 9n 1 ]
  tran 0.1n 2.2u 0 0.5n
  let index = 0
  while index < 6
    let at = probe_times[index]
    meas tran after find v(out) at=$&at
    let overload_{$mode}_probe_pct = (after - alone[index])/$probe_height*100
    print overload_{$mode}_probe_pct
    let index = index + 1
  end
end
.endc
