* arbpulse pulse bench
.include fixture.spice
.include ../ip/arbpulse.spice

.param cdet=100p

* asleep, physics mode at low gain
venable enable_in 0 0
vprecharge precharge_in 0 {dvdd}
vreset reset_in 0 {dvdd}
vmode mode_in 0 {dvdd}
vgain gain_in 0 0

* showers centred at 105.5 ns and 435.5 ns
ifirst 0 in pulse(0 0 100n 1n 1n 9n 1)
isecond 0 in pulse(0 0 430n 1n 1n 9n 1)

xdut in out avdd 0 dvdd enable precharge reset reset mode gain arbpulse

.include awake.spice

.control
* pole-zero devices of the core, read in every run for the mismatch spread of Rf Cf against Rpz Cpz
* A device that is not found reads as zero, and its ratio is then left out, so the row that needs it fails.
set core = xdut.xchannel.xcore
set units = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 )
save v(out) @n.{$core}.xrpz.nr1[r_ac]
foreach unit $units
  save @n.{$core}.xrf{$unit}.nr1[r_ac] @c.{$core}.xcf{$unit}.c1[capacitance] @c.{$core}.xcpz{$unit}.c1[capacitance]
end

setplot const
compose case_physics values 1 1 1 1 1 0 0
compose case_high values 0 1 0 1 0 0 1
compose case_charge values 1e-12 1e-12 6e-12 6e-12 6e-12 4e-15 4e-15
compose case_second values 0 0 0 0 1 0 0
* the single and double 6 pC runs reach past the second peak, even for a late first one
compose case_stop values 520n 520n 700n 520n 700n 520n 520n
let case = 0
while case < 7
  let level = case_physics[case]*$logic_high
  alter vmode dc = $&level
  let level = case_high[case]*$logic_high
  alter vgain dc = $&level
  let amplitude = case_charge[case]/10n
  alter @ifirst[pulse] = [ 0 $&amplitude 100n 1n 1n 9n 1 ]
  let amplitude = case_second[case]*case_charge[case]/10n
  alter @isecond[pulse] = [ 0 $&amplitude 430n 1n 1n 9n 1 ]
  let stop = case_stop[case]
  tran 0.1n $&stop 0 0.5n

  meas tran base avg v(out) from=80n to=100n
  meas tran top max v(out) from=100n to=300n
  meas tran top_time max_at v(out) from=100n to=300n
  meas tran tail find v(out) at=435.5n
  let height = top - base
  let peaking = (top_time - 105.5n)*1e9
  let residual = abs(tail - base)/height*100

  * physics 1 pC at both gains
  if case < 2
    let peaking_physics_ns = peaking
    print peaking_physics_ns
  end
  if case = 0
    let peak_1pc_mv = height*1e3
    print peak_1pc_mv
  end

  * physics 6 pC at both gains, an overload of two at high gain
  if case = 2
    let late_time = top_time + 330n
    meas tran single_at_late find v(out) at=$&late_time
    let single_second = single_at_late - base
    set late_time = $&late_time
    set single_height = $&height
    set single_second = $&single_second
  end
  if case > 1
    if case < 4
      let residual_physics_pct = residual
      print residual_physics_pct
    end
  end

  * two showers one bunch apart against the sum of two single ones
  if case = 4
    meas tran double_at_late find v(out) at=$late_time
    let double_shower_pct = abs(double_at_late - base - $single_height - $single_second)/$single_height*100
    print double_shower_pct
  end

  * Rf Cf over Rpz Cpz from the devices' own values before the charge, in physics and in test mode
  if case = 0 or case = 5
    let missing = 0
    let rpz = 0
    meas tran rpz avg @n.{$core}.xrpz.nr1[r_ac] from=80n to=100n
    if rpz <= 0
      let missing = missing + 1
    end
    let rf_first = 0
    let rf_total = 0
    let cf_first = 0
    let cf_total = 0
    let cpz_total = 0
    foreach unit $units
      let rf = 0
      let cf = 0
      let cpz = 0
      meas tran rf avg @n.{$core}.xrf{$unit}.nr1[r_ac] from=80n to=100n
      meas tran cf avg @c.{$core}.xcf{$unit}.c1[capacitance] from=80n to=100n
      meas tran cpz avg @c.{$core}.xcpz{$unit}.c1[capacitance] from=80n to=100n
      if rf <= 0 or cf <= 0 or cpz <= 0
        let missing = missing + 1
      end
      if $unit = 1
        let rf_first = rf
        let cf_first = cf
      end
      let rf_total = rf_total + rf
      let cf_total = cf_total + cf
      let cpz_total = cpz_total + cpz
    end
    if missing > 0
      echo "pole-zero devices of the core not found, no ratio printed"
    else
      if case = 0
        let pz_ratio_physics = rf_first*cf_total/(rpz*cpz_total)
        print pz_ratio_physics
      else
        let pz_ratio_test = rf_total*cf_first/(rpz*cpz_total)
        print pz_ratio_test
      end
    end
  end

  * test mode 4 fC at both gains
  if case > 4
    let peaking_test_ns = peaking
    let residual_test_pct = residual
    print peaking_test_ns residual_test_pct
  end
  let case = case + 1
end
.endc
