* arbpulse supply sensitivity bench
.include fixture.spice
.include ../ip/arbpulse.spice

.param cdet=100p

* asleep, physics mode at low gain
venable enable_in 0 0
vprecharge precharge_in 0 {dvdd}
vreset reset_in 0 {dvdd}
vmode mode_in 0 {dvdd}
vgain gain_in 0 0

* charge centred at 105.5 ns for the gain, then a 10 mV step of the supply source at 1 us
ifirst 0 in pulse(0 0 100n 1n 1n 9n 1)

xdut in out avdd 0 dvdd enable precharge reset reset mode gain arbpulse

.include awake.spice

.control
save v(out) v(avdd)
let source_level = v(avdd_source)
let step_level = source_level + 10m
set source_level = $&source_level
set step_level = $&step_level
alter @vsupply[pwl] = [ 0 $source_level 1u $source_level 1.001u $step_level ]

* each figure is taken at low gain against the OUT peak for 1 fC (fc_per_mv) or as OUT per AVDD (mv_per_mv):
*   charge_step: the largest OUT deviation from its level before a 1 mV AVDD step, in fC per mV
*   baseline_step: the OUT shift 19 to 20 us after a 1 mV AVDD step, in mV per mV
*   charge_1mhz: the OUT amplitude for 1 mV of AVDD amplitude at 1 MHz, in fC per mV
*   baseline_1mhz: the OUT amplitude over the AVDD amplitude at 1 MHz, in mV per mV
* AVDD is taken at the channel's pin, and the figures are scaled from a 10 mV step.
foreach physics 1 0
  if $physics = 1
    set mode = physics
    set charge = 1p
  else
    set mode = test
    set charge = 50f
  end
  let level = $physics*$logic_high
  alter vmode dc = $&level
  let amplitude = $charge/10n
  alter @ifirst[pulse] = [ 0 $&amplitude 100n 1n 1n 9n 1 ]
  tran 0.5n 21u 0 2n

  meas tran base avg v(out) from=80n to=100n
  meas tran top max v(out) from=100n to=300n
  let mv_per_fc = (top - base)/($charge*1e15)*1e3
  set mv_per_fc = $&mv_per_fc
  meas tran before avg v(out) from=0.8u to=1u
  meas tran supply_before avg v(avdd) from=0.8u to=1u
  meas tran supply_after avg v(avdd) from=20u to=21u
  meas tran after avg v(out) from=20u to=21u
  meas tran highest max v(out) from=1u to=21u
  meas tran lowest min v(out) from=1u to=21u
  let step_mv = (supply_after - supply_before)*1e3
  let deviation = highest - before
  if before - lowest > deviation
    let deviation = lowest - before
  end
  let charge_step_{$mode}_fc_per_mv = deviation*1e3/step_mv/mv_per_fc
  let baseline_step_{$mode}_mv_per_mv = (after - before)*1e3/step_mv
  print charge_step_{$mode}_fc_per_mv baseline_step_{$mode}_mv_per_mv

  alter @vsupply[acmag] = 1
  ac lin 1 1meg 1meg
  let baseline_1mhz_{$mode}_mv_per_mv = mag(v(out))/mag(v(avdd))
  let charge_1mhz_{$mode}_fc_per_mv = baseline_1mhz_{$mode}_mv_per_mv/$mv_per_fc
  print charge_1mhz_{$mode}_fc_per_mv baseline_1mhz_{$mode}_mv_per_mv
  alter @vsupply[acmag] = 0
end
.endc
