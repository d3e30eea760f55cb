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

* charge centred at 105.5 ns for the gain, then a 10 mV step of the supply source at 4 us, when the
* preamplifier's own tail of that charge has gone
ifirst 0 in pulse(0 0 100n 1n 1n 9n 1)

xdut in out avdd 0 dvdd enable precharge reset reset mode gain arbpulse

.include awake.spice

.control
save v(out) v(avdd) v(in) v(xdut.xchannel.xcore.fc)
let source_level = v(avdd_source)
let step_level = source_level + 10m
set source_level = $&source_level
set step_level = $&step_level
alter @vsupply[pwl] = [ 0 $source_level 4u $source_level 4.001u $step_level ]

* Input charge is read across Cf, from FC to IN, against the same charge's own swing there. At DC Rf holds
* FC at IN, so only charge that AVDD pushes into the input shows. The OUT baseline follows AVDD by design
* (VREF tracks DRV, so that no DC current flows in Rpz and Ri); it is given apart, in mV per mV, and as OUT's
* whole deviation over the gain per fC.
*   charge_step: the largest deviation across Cf after a 1 mV AVDD step, as input charge, fC per mV, signed
*   charge_step_abs: its magnitude
*   charge_1mhz: the input charge amplitude for 1 mV of AVDD amplitude at 1 MHz, fC per mV
*   baseline_step: the OUT shift 19 to 20 us after a 1 mV AVDD step, mV per mV
*   baseline_1mhz: the OUT amplitude over the AVDD amplitude at 1 MHz, mV per mV
*   out_step, out_1mhz: OUT's largest deviation after the step and its amplitude at 1 MHz, over the OUT
*   peak for 1 fC, fC per mV
* AVDD is taken at the channel's pin, and the step figures are scaled from a 10 mV step.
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
  tran 0.5n 24u 0 2n
  let across = v(xdut.xchannel.xcore.fc) - v(in)

  * gains for the charge at OUT and across Cf
  let charge_fc = $charge*1e15
  meas tran base avg v(out) from=80n to=100n
  meas tran top max v(out) from=100n to=300n
  if top - base < 1m
    echo "Error: the charge gave no pulse at OUT"
  end
  let mv_per_fc = (top - base)/charge_fc*1e3
  set mv_per_fc = $&mv_per_fc
  meas tran across_base avg across from=80n to=100n
  meas tran across_high max across from=100n to=300n
  meas tran across_low min across from=100n to=300n
  let swing = across_high - across_base
  if across_base - across_low > swing
    let swing = across_low - across_base
  end
  if abs(swing) < 1m
    echo "Error: the charge gave no swing across Cf"
  end
  let across_per_fc = swing/charge_fc
  set across_per_fc = $&across_per_fc

  * the step
  meas tran supply_before avg v(avdd) from=3.8u to=4u
  meas tran supply_after avg v(avdd) from=23u to=24u
  let step_mv = (supply_after - supply_before)*1e3
  meas tran before avg v(out) from=3.8u to=4u
  meas tran after avg v(out) from=23u to=24u
  meas tran highest max v(out) from=4u to=24u
  meas tran lowest min v(out) from=4u to=24u
  let deviation = highest - before
  if before - lowest > deviation
    let deviation = lowest - before
  end
  let out_step_{$mode}_fc_per_mv = deviation*1e3/step_mv/$mv_per_fc
  let baseline_step_{$mode}_mv_per_mv = (after - before)*1e3/step_mv
  meas tran across_before avg across from=3.8u to=4u
  meas tran across_highest max across from=4u to=24u
  meas tran across_lowest min across from=4u to=24u
  let deviation = across_highest - across_before
  if across_before - across_lowest > deviation
    let deviation = across_lowest - across_before
  end
  let charge_step_{$mode}_fc_per_mv = deviation/$across_per_fc/step_mv
  let charge_step_{$mode}_abs_fc_per_mv = abs(charge_step_{$mode}_fc_per_mv)
  print charge_step_{$mode}_fc_per_mv charge_step_{$mode}_abs_fc_per_mv baseline_step_{$mode}_mv_per_mv
  print out_step_{$mode}_fc_per_mv

  * 1 MHz, from AVDD and from an input current of 1 A, whose charge amplitude is 1/omega
  alter @vsupply[acmag] = 1
  ac lin 1 1meg 1meg
  let baseline_1mhz_{$mode}_mv_per_mv = mag(v(out))/mag(v(avdd))
  let out_1mhz_{$mode}_fc_per_mv = baseline_1mhz_{$mode}_mv_per_mv/$mv_per_fc
  let across_per_avdd = mag(v(xdut.xchannel.xcore.fc) - v(in))/mag(v(avdd))
  set across_per_avdd = $&across_per_avdd
  print baseline_1mhz_{$mode}_mv_per_mv out_1mhz_{$mode}_fc_per_mv
  alter @vsupply[acmag] = 0
  alter @ifirst[acmag] = 1
  ac lin 1 1meg 1meg
  let across_per_charge = mag(v(xdut.xchannel.xcore.fc) - v(in))*2*pi*1e6
  let charge_1mhz_{$mode}_fc_per_mv = $across_per_avdd/across_per_charge*1e12
  alter @ifirst[acmag] = 0
  print charge_1mhz_{$mode}_fc_per_mv
end
.endc
