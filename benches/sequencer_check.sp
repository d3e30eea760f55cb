* wake sequencer around the channel model
.include sequencer.spice

.param physics_charge=1p test_charge=50f cdet=100p

vlogic dvdd 0 {dvdd}
vsupply avdd 0 {vdd}
vgain gain 0 0

* pad, returned to AVDD
cpad in avdd {cdet}
ileak 0 in 10n

* A free-running clock, rising at 0.5 ns + k 25 ns. Every WAKE edge lies midway between two rising edges.
*   wake 1, physics: 0.2105 to 10.2105 us, the settled reference
*   wake 2, physics: 11.2105 us, dropped at 12.0105 us, between HOLD and READY
*   wake 3, physics: 13.5105 to 19.5105 us
*   wake 4, test:    20.5105 to 30.5105 us, the settled reference of test mode
vclock clock_source 0 pulse(0 {dvdd} 0 1n 1n 11.5n 25n)
vwake wake_source 0 pwl(0 0 210n 0 211n {dvdd} 10210n {dvdd} 10211n 0
+ 11210n 0 11211n {dvdd} 12010n {dvdd} 12011n 0
+ 13510n 0 13511n {dvdd} 19510n {dvdd} 19511n 0
+ 20510n 0 20511n {dvdd} 30510n {dvdd} 30511n 0)
vmode mode 0 pwl(0 {dvdd} 20u {dvdd} 20.001u 0)

* charges of 10 ns, 49.5 ns after each expected READY, and long after it in the reference wakes
iready1 0 in pulse(0 {physics_charge/10n} 1250n 1n 1n 9n 1)
isettled1 0 in pulse(0 {physics_charge/10n} 8000n 1n 1n 9n 1)
iready3 0 in pulse(0 {physics_charge/10n} 14550n 1n 1n 9n 1)
iready4 0 in pulse(0 {test_charge/10n} 21550n 1n 1n 9n 1)
isettled4 0 in pulse(0 {test_charge/10n} 28300n 1n 1n 9n 1)

xchannel in out avdd 0 enable_in reset_in mode gain channel

.control
save v(clock) v(wake) v(enable_in) v(precharge_in) v(reset_in) v(hold_in) v(ready) v(out) v(dvdd)
tran 0.5n 30.8u 0 2n

* logic levels as fractions of DVDD, crossings at one half
let logic = v(dvdd)[0]
let clock = v(clock)/logic
let wake = v(wake)/logic
let enable = v(enable_in)/logic
let precharge = v(precharge_in)/logic
let reset = v(reset_in)/logic
let hold = v(hold_in)/logic
let ready = v(ready)/logic
let period = 25n
let failures = 0
let checks = 0

* settled output: baseline and charge height long after the wake request
* Every measure starts from a value that fails its check, so a measure that finds nothing is a failure.
foreach reference 1 4
  if $reference = 1
    let settle_from = 9000n
    let settle_to = 10200n
    let charge_time = 8000n
  else
    let settle_from = 29500n
    let settle_to = 30500n
    let charge_time = 28300n
  end
  let peak_to = charge_time + 300n
  let settled = 0
  let charge_base = 0
  let charge_peak = 0
  meas tran settled avg v(out) from=$&settle_from to=$&settle_to
  meas tran charge_base find v(out) at=$&charge_time
  meas tran charge_peak max v(out) from=$&charge_time to=$&peak_to
  let height = charge_peak - charge_base
  if $reference = 1
    let settled_physics = settled
    let height_physics = height
  else
    let settled_test = settled
    let height_test = height
  end
  let checks = checks + 1
  if height < 10m
    let failures = failures + 1
    echo "check settled_height_$reference $&height fail: no response to the settled charge"
  else
    echo "check settled_height_$reference $&height pass"
  end
end

* sleep levels after reset, before the first wake request
let worst = 1
meas tran enable_high max enable from=60n to=200n
meas tran precharge_low min precharge from=60n to=200n
meas tran reset_low min reset from=60n to=200n
meas tran hold_low min hold from=60n to=200n
meas tran ready_high max ready from=60n to=200n
let worst = max(max(enable_high, 1 - precharge_low), max(max(1 - reset_low, 1 - hold_low), ready_high))
let checks = checks + 1
if worst > 0.1
  let failures = failures + 1
  echo "check sleep_after_reset $&worst fail: worst distance from a sleep level, in DVDD"
else
  echo "check sleep_after_reset $&worst pass"
end

foreach cycle 1 2 3 4
  if $cycle = 1
    let from = 200n
    let to = 10200n
    let charge_time = 1250n
  end
  if $cycle = 2
    let from = 11200n
    let to = 13500n
  end
  if $cycle = 3
    let from = 13500n
    let to = 19500n
    let charge_time = 14550n
  end
  if $cycle = 4
    let from = 20500n
    let to = 30500n
    let charge_time = 21550n
  end

  * Clocks are counted from the first rising edge after the wake request, which is clock 1. The bridges
  * delay every output by about 2.7 ns, so a count may exceed its whole number by up to 0.2 (5 ns).
  let wake_time = -1
  let first_clock = -1
  meas tran wake_time when wake=0.5 rise=1 from=$&from to=$&to
  meas tran first_clock when clock=0.5 rise=1 from=$&wake_time to=$&to
  let enable_time = -1
  let precharge_time = -1
  let reset_time = -1
  let hold_time = -1
  meas tran enable_time when enable=0.5 rise=1 from=$&wake_time to=$&to
  meas tran precharge_time when precharge=0.5 fall=1 from=$&wake_time to=$&to
  meas tran reset_time when reset=0.5 fall=1 from=$&wake_time to=$&to
  meas tran hold_time when hold=0.5 fall=1 from=$&wake_time to=$&to
  let enable_clocks = 1 + (enable_time - first_clock)/period
  let precharge_clocks = 1 + (precharge_time - first_clock)/period
  let reset_clocks = 1 + (reset_time - first_clock)/period
  let hold_clocks = 1 + (hold_time - first_clock)/period
  let checks = checks + 4
  if enable_clocks < 1 or enable_clocks > 1.2
    let failures = failures + 1
    echo "check enable_clocks_$cycle $&enable_clocks fail: expected 1"
  else
    echo "check enable_clocks_$cycle $&enable_clocks pass"
  end
  if precharge_clocks < 16 or precharge_clocks > 16.2
    let failures = failures + 1
    echo "check precharge_clocks_$cycle $&precharge_clocks fail: expected 16"
  else
    echo "check precharge_clocks_$cycle $&precharge_clocks pass"
  end
  if reset_clocks < 20 or reset_clocks > 20.2
    let failures = failures + 1
    echo "check reset_clocks_$cycle $&reset_clocks fail: expected 20"
  else
    echo "check reset_clocks_$cycle $&reset_clocks pass"
  end
  if hold_clocks < 28 or hold_clocks > 28.2
    let failures = failures + 1
    echo "check hold_clocks_$cycle $&hold_clocks fail: expected 28"
  else
    echo "check hold_clocks_$cycle $&hold_clocks pass"
  end

  if $cycle = 2
    * the request drops: READY stays low, the others are back at their sleep levels within a clock
    let ready_high = 1
    meas tran ready_high max ready from=$&wake_time to=$&to
    let checks = checks + 1
    if ready_high > 0.1
      let failures = failures + 1
      echo "check ready_dropped $&ready_high fail: READY rose, in DVDD"
    else
      echo "check ready_dropped $&ready_high pass"
    end
    let drop_time = 1
    meas tran drop_time when wake=0.5 fall=1 from=$&wake_time to=$&to
    let enable_fall = 1
    let precharge_rise = 1
    let reset_rise = 1
    let hold_rise = 1
    meas tran enable_fall when enable=0.5 fall=1 from=$&drop_time to=$&to
    meas tran precharge_rise when precharge=0.5 rise=1 from=$&drop_time to=$&to
    meas tran reset_rise when reset=0.5 rise=1 from=$&drop_time to=$&to
    meas tran hold_rise when hold=0.5 rise=1 from=$&drop_time to=$&to
    let enable_fall_ns = (enable_fall - drop_time)*1e9
    let precharge_rise_ns = (precharge_rise - drop_time)*1e9
    let reset_rise_ns = (reset_rise - drop_time)*1e9
    let hold_rise_ns = (hold_rise - drop_time)*1e9
    let checks = checks + 4
    if enable_fall_ns > 27 or enable_fall_ns < 0
      let failures = failures + 1
      echo "check enable_drop_ns $&enable_fall_ns fail: expected within a clock"
    else
      echo "check enable_drop_ns $&enable_fall_ns pass"
    end
    if precharge_rise_ns > 27 or precharge_rise_ns < 0
      let failures = failures + 1
      echo "check precharge_drop_ns $&precharge_rise_ns fail: expected within a clock"
    else
      echo "check precharge_drop_ns $&precharge_rise_ns pass"
    end
    if reset_rise_ns > 27 or reset_rise_ns < 0
      let failures = failures + 1
      echo "check reset_drop_ns $&reset_rise_ns fail: expected within a clock"
    else
      echo "check reset_drop_ns $&reset_rise_ns pass"
    end
    if hold_rise_ns > 27 or hold_rise_ns < 0
      let failures = failures + 1
      echo "check hold_drop_ns $&hold_rise_ns fail: expected within a clock"
    else
      echo "check hold_drop_ns $&hold_rise_ns pass"
    end
    let asleep_from = drop_time + 30n
    let enable_high = 1
    let precharge_low = 0
    let reset_low = 0
    let hold_low = 0
    meas tran enable_high max enable from=$&asleep_from to=$&to
    meas tran precharge_low min precharge from=$&asleep_from to=$&to
    meas tran reset_low min reset from=$&asleep_from to=$&to
    meas tran hold_low min hold from=$&asleep_from to=$&to
    let worst = max(max(enable_high, 1 - hold_low), max(1 - precharge_low, 1 - reset_low))
    let checks = checks + 1
    if worst > 0.1
      let failures = failures + 1
      echo "check sleep_after_drop $&worst fail: worst distance from a sleep level, in DVDD"
    else
      echo "check sleep_after_drop $&worst pass"
    end
  else
    let ready_time = -1
    meas tran ready_time when ready=0.5 rise=1 from=$&wake_time to=$&to
    let ready_clocks = 1 + (ready_time - first_clock)/period
    let checks = checks + 1
    if ready_clocks < 40 or ready_clocks > 40.2
      let failures = failures + 1
      echo "check ready_clocks_$cycle $&ready_clocks fail: expected 40"
    else
      echo "check ready_clocks_$cycle $&ready_clocks pass"
    end

    * at READY: baseline within 2 mV and charge height within 2 % of settled
    if $cycle = 4
      let settled = settled_test
      let settled_height = height_test
    else
      let settled = settled_physics
      let settled_height = height_physics
    end
    let ready_out = 0
    meas tran ready_out find v(out) at=$&ready_time
    let baseline_mv = abs(ready_out - settled)*1e3
    let peak_to = charge_time + 300n
    let charge_base = 0
    let charge_peak = 0
    meas tran charge_base find v(out) at=$&charge_time
    meas tran charge_peak max v(out) from=$&charge_time to=$&peak_to
    let gain_pct = abs((charge_peak - charge_base)/settled_height - 1)*100
    let checks = checks + 2
    if baseline_mv > 2
      let failures = failures + 1
      echo "check baseline_at_ready_mv_$cycle $&baseline_mv fail: limit 2 mV"
    else
      echo "check baseline_at_ready_mv_$cycle $&baseline_mv pass"
    end
    if gain_pct > 2
      let failures = failures + 1
      echo "check gain_at_ready_pct_$cycle $&gain_pct fail: limit 2 %"
    else
      echo "check gain_at_ready_pct_$cycle $&gain_pct pass"
    end
  end
end

echo "$&checks checks"
print failures
.endc
