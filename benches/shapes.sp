* arbpulse pulse shapes for the datasheet
.include fixture.spice
.include ../ip/arbpulse.spice

.param cdet=100p

* asleep, physics mode at low gain
venable enable_in 0 0
vprecharge precharge_in 0 {dvdd}
vreset reset_in 0 {dvdd}
vmode mode_in 0 {dvdd}
vgain gain_in 0 0

* charge centred at 105.5 ns
ifirst 0 in pulse(0 0 100n 1n 1n 9n 1)

xdut in out avdd 0 dvdd enable precharge reset reset mode gain arbpulse

.include awake.spice

.control
save v(out)
set wr_singlescale
set wr_vecnames

* physics at 1 pC and test at 100 fC, each at low and high gain
setplot const
compose case_physics values 1 1 0 0
compose case_high values 0 1 0 1
compose case_charge values 1e-12 1e-12 100e-15 100e-15
set case_names = ( physics_low physics_high test_low test_high )
let case = 0
foreach name $case_names
  let level = case_physics[case]*$logic_high
  alter vmode dc = $&level
  let level = case_high[case]*$logic_high
  alter vgain dc = $&level
  let amplitude = case_charge[case]/10n
  alter @ifirst[pulse] = [ 0 $&amplitude 100n 1n 1n 9n 1 ]
  tran 0.1n 600n 0 0.5n
  meas tran base avg v(out) from=80n to=100n
  meas tran top max v(out) from=100n to=300n
  meas tran top_time max_at v(out) from=100n to=300n
  let peak_mv = (top - base)*1e3
  let peaking_ns = (top_time - 105.5n)*1e9
  print peak_mv peaking_ns
  set base = $&base

  * OUT above its baseline on an even grid, timed from the charge's centre
  linearize v(out)
  let delay_ns = (time - 105.5n)*1e9
  let out_mv = (v(out) - $base)*1e3
  setscale delay_ns
  wrdata shape_{$name}.txt out_mv
  setplot const
  let case = case + 1
end
.endc
