* core alone for the model fit, fed by the bias block's current
* The deck is included after the corner's header, the cells and bias.param. It writes core.model (lines of
* the model card) and core.param (levels for the shaper's fit) in the working folder.

vsupply avdd 0 {vdd}
vlogic dvdd 0 {dvdd}
ibias avdd ibias {bias_ibcore}

* asleep, physics mode
ven en 0 0
ven_b en_b 0 {vdd}
vpre pre 0 {vdd}
vpre_b pre_b 0 0
vrst rst 0 {vdd}
vrst_b rst_b 0 0
vmode mode 0 {vdd}
vmode_b mode_b 0 0

* pad returned to AVDD, leakage, charge, a DC input current for the swing, a probe current into PZ
cpad in avdd 100p
ileak 0 in 10n
icharge 0 in pulse(0 0 100n 1n 1n 9n 1)
iinput 0 in 0
iprobe 0 pz 0

xcore in in pz avdd 0 ibias en en_b pre pre_b rst rst_b mode mode_b core

.control
set core = xcore

* awake operating point in steps, as the channel bench reaches it
op
let supply = v(avdd)
set supply = $&supply
alter ven dc = $supply
alter ven_b dc = 0
op
alter vpre dc = 0
alter vpre_b dc = $supply
alter vrst dc = 0
alter vrst_b dc = $supply
op
let vin_drop = $supply - v(in)
let fc_drop = $supply - v({$core}.fc)
let drv_drop = $supply - v({$core}.drv)
let drv_level = v({$core}.drv)
let rpz = @n.{$core}.xrpz.nr1[r_ac]
let cpz = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let cpz = cpz + @c.{$core}.xcpz{$unit}.c1[capacitance]
end
set vin_drop = $&vin_drop
set fc_drop = $&fc_drop
set drv_drop = $&drv_drop
set rpz = $&rpz
set cpz = $&cpz
set drv_level = $&drv_level

* follower output resistance from a current drawn through Rpz
alter iprobe dc = 10u
op
let drv_up = v({$core}.drv)
set drv_up = $&drv_up
alter iprobe dc = -10u
op
let ro = ($drv_up - v({$core}.drv))/20u
set ro = $&ro
alter iprobe dc = 0

* pulses of 1 pC in physics mode on two pads, then 50 fC in test mode
* The delay of the core is the first moment of its response at DRV: the area that the response lacks against
* an undelayed one of the same height and decay, over the height. In physics mode it grows with the pad as
* rin times the pad. Each height is taken at 200 ns and carried back to the charge's centre.
alter @icharge[pulse] = [ 0 0.1m 100n 1n 1n 9n 1 ]
* cases: 1 physics on 20 pF, 2 physics on 100 pF, 3 test on 100 pF
foreach case 1 2 3
  if $case = 1
    alter cpad = 20p
  end
  if $case = 2
    alter cpad = 100p
  end
  if $case = 3
    alter vmode dc = 0
    alter vmode_b dc = $supply
    alter @icharge[pulse] = [ 0 5u 100n 1n 1n 9n 1 ]
  end
  tran 0.1n 460n 0 0.5n
  meas tran fc_base avg v({$core}.fc) from=80n to=100n
  meas tran fc_early find v({$core}.fc) at=200n
  meas tran drv_base avg v({$core}.drv) from=80n to=100n
  meas tran drv_early find v({$core}.drv) at=200n
  meas tran drv_late find v({$core}.drv) at=450n
  meas tran drv_area integ v({$core}.drv) from=95n to=200n
  let tau = 250n/ln((drv_base - drv_early)/(drv_base - drv_late))
  let area = drv_base*105n - drv_area
  let delay = 0
  repeat 4
    let height = (drv_base - drv_early)*exp((94.5n - delay)/tau)
    let delay = 94.5n + tau*ln(1 - area/(height*tau))
  end
  let fc_height = (fc_base - fc_early)*exp((94.5n - delay)/tau)
  let follower_gain = (drv_base - drv_early)/(fc_base - fc_early)
  set delay_{$case} = $&delay
  set tau_{$case} = $&tau
  set fc_height_{$case} = $&fc_height
  set follower_gain_{$case} = $&follower_gain
end
alter @icharge[pulse] = [ 0 0 100n 1n 1n 9n 1 ]

let rin = ($delay_2 - $delay_1)/80p
let tau_core_physics = $delay_2 - rin*100p
let tau_core_test = $delay_3 - rin*100p
let cf_physics = 1p/$fc_height_2
let rf_physics = $tau_2/cf_physics
let cf_test = 50f/$fc_height_3
let rf_test = $tau_3/cf_test
set rin = $&rin
set tau_core_physics = $&tau_core_physics
set tau_core_test = $&tau_core_test
set cf_physics = $&cf_physics
set rf_physics = $&rf_physics
set cf_test = $&cf_test
set rf_test = $&rf_test
set follower_gain = $follower_gain_2
let check = rin*tau_core_physics*tau_core_test
set physics_check = $&check

* reset switch across Rf, test mode
alter vrst dc = $supply
alter vrst_b dc = 0
op
let fc_open = v({$core}.fc)
set fc_open = $&fc_open
alter iinput dc = 1u
op
let r_reset_core = 1/(1u/($fc_open - v({$core}.fc)) - 1/$rf_test)
set r_reset_core = $&r_reset_core
alter iinput dc = 0
alter vrst dc = 0
alter vrst_b dc = $supply
alter vmode dc = $supply
alter vmode_b dc = 0

* swing of FC and DRV against a DC input current, physics mode
* Each limit is the lowest level of the sweep. Its softness is read where the straight line from the
* operating point meets the limit, where a smooth limit lies ln(2) times its width from it.
dc iinput 0 150u 2.5u
let fc_min = vecmin(v({$core}.fc))
let drv_min = vecmin(v({$core}.drv))
meas dc fc_start find v({$core}.fc) at=0
meas dc fc_next find v({$core}.fc) at=5u
meas dc drv_start find v({$core}.drv) at=0
let fc_knee = (fc_start - fc_min)/((fc_start - fc_next)/5u)
meas dc fc_at_knee find v({$core}.fc) at=fc_knee
let fc_soft = (fc_at_knee - fc_min)/ln(2)
let drv_straight = drv_start + $follower_gain*(v({$core}.fc) - fc_start)
meas dc drv_knee when drv_straight=drv_min fall=1
meas dc drv_at_knee find v({$core}.drv) at=drv_knee
let drv_soft = (drv_at_knee - drv_min)/ln(2)

* the fitted values, for the log
echo "vin_drop = $vin_drop"
echo "rin = $rin"
echo "tau_core_physics = $tau_core_physics"
echo "tau_core_test = $tau_core_test"
echo "cf_physics = $cf_physics"
echo "rf_physics = $rf_physics"
echo "cf_test = $cf_test"
echo "rf_test = $rf_test"
echo "r_reset_core = $r_reset_core"
echo "fc_drop = $fc_drop"
echo "follower_gain = $follower_gain"
echo "drv_drop = $drv_drop"
echo "ro = $ro"
echo "rpz = $rpz"
echo "cpz = $cpz"
print fc_min fc_soft drv_min drv_soft

* checks
if $ro <= 0 or $r_reset_core <= 0 or $physics_check <= 0 or $follower_gain <= 0 or fc_soft <= 0 or drv_soft <= 0
  echo "error: a core figure of the fit is out of range"
else
  echo "+ vin_drop=$vin_drop rin=$rin tau_core_physics=$tau_core_physics tau_core_test=$tau_core_test" > core.model
  echo "+ cf_physics=$cf_physics rf_physics=$rf_physics cf_test=$cf_test rf_test=$rf_test r_reset_core=$r_reset_core" >> core.model
  echo "+ fc_drop=$fc_drop follower_gain=$follower_gain drv_drop=$drv_drop ro=$ro rpz=$rpz cpz=$cpz" >> core.model
  echo "+ fc_min=$&fc_min fc_soft=$&fc_soft drv_min=$&drv_min drv_soft=$&drv_soft" >> core.model
  let series = $rpz + $ro
  echo ".param core_drv_level=$drv_level core_series=$&series core_rpz=$rpz core_cpz=$cpz core_ro=$ro" > core.param
end
.endc
