* shaper alone for the model fit, PZ driven at the core's DRV level, VREF and bias from the bias block,
* SOUT loaded by the buffer
* The deck is included after the corner's header, the cells, bias.param and core.param. It writes
* shaper.model and shaper.param in the working folder.

vsupply avdd 0 {vdd}
ibias avdd ibias {bias_ibshaper}
vref vref 0 {bias_vref}
vpz drv 0 dc {core_drv_level} ac 1
* Rpz and the follower's output resistance set the baseline, as in the channel, and are shorted for the
* measures of the signal path.
rseries drv pz {core_series}
csout sout 0 30f

* the core's pole-zero network and follower, carried into the control block
vcore_rpz core_rpz 0 {core_rpz}
vcore_cpz core_cpz 0 {core_cpz}
vcore_ro core_ro 0 {core_ro}

* the buffer on the sampling capacitor as SOUT's load, whose input capacitance adds to the RC
ibuffer avdd ibuffer {bias_ibbuffer}
xload sout out out avdd 0 ibuffer en en_b buffer
xsample out 0 cap_cmim w=36.46u l=36.46u

* asleep, low gain
ven en 0 0
ven_b en_b 0 {vdd}
vrst rst 0 {vdd}
vrst_b rst_b 0 0
vgain gain 0 0
vgain_b gain_b 0 {vdd}

xshaper pz sum sum sout vref avdd 0 ibias en en_b rst rst_b gain gain_b rst rst_b shaper

.control
op
let supply = v(avdd)
set supply = $&supply
let drv_level = v(drv)
set drv_level = $&drv_level
let drv_below = v(drv) - 20m
set drv_below = $&drv_below
alter ven dc = $supply
alter ven_b dc = 0
op
alter vrst dc = 0
alter vrst_b dc = $supply
op
let sout_level = v(sout)
set sout_level = $&sout_level
alter rseries = 1m
op
let sout_direct = v(sout)
set sout_direct = $&sout_direct
let current = i(vpz)
set current = $&current

* Ri as PZ sees it, with the virtual ground's own error, and Rs from the DC gain at each setting
alter vpz dc = $drv_below
op
let ri = 20m/(i(vpz) - $current)
let rs_low = (v(sout) - $sout_direct)/20m*ri
set ri = $&ri
set rs_low = $&rs_low
alter vgain dc = $supply
alter vgain_b dc = 0
op
let sout_high = v(sout)
set sout_high = $&sout_high
alter vpz dc = $drv_level
op
let rs_high = ($sout_high - v(sout))/20m*$ri
set rs_high = $&rs_high
alter vgain dc = 0
alter vgain_b dc = $supply

* reset switch across Rs
alter vrst dc = $supply
alter vrst_b dc = 0
op
let sout_reset = v(sout)
set sout_reset = $&sout_reset
alter vpz dc = $drv_below
op
let rs_reset = (v(sout) - $sout_reset)/20m*$ri
let r_reset_shaper = 1/(1/rs_reset - 1/$rs_low)
set r_reset_shaper = $&r_reset_shaper
alter vpz dc = $drv_level
alter vrst dc = 0
alter vrst_b dc = $supply

* upper swing of SOUT against PZ driven down by up to 1 V, which sets the upper swing of OUT
* The limit is the highest level of the sweep. Its softness is read where the straight line from the
* operating point meets the limit, where a smooth limit lies ln(2) times its width below it.
let drv_bottom = $drv_level - 1
set drv_bottom = $&drv_bottom
dc vpz $drv_bottom $drv_level 5m
let sout_top = vecmax(v(sout))
let pz_knee = $drv_level - (sout_top - $sout_direct)*$ri/$rs_low
meas dc sout_at_knee find v(sout) at=pz_knee
let sout_soft = (sout_top - sout_at_knee)/ln(2)
set sout_top = $&sout_top
set sout_soft = $&sout_soft

* the RC and the amplifier's delay as two poles, from the response at the centre of the pulse's band
* With the phase p and the magnitude m over the DC gain at w, two poles x/w and y/w satisfy x + y = sin(-p)/m
* and x y = 1 - cos(p)/m. The MOS capacitor of the RC grows towards low frequencies, as its midpoint moves
* on 1.4 us, so the poles are matched where the CR-RC pulse has its spectral peak, 1/(2 pi sqrt(CR RC)). A
* first pass at 3 MHz gives the RC for the second.
let cr = v(core_cpz)*v(core_rpz)*($ri + v(core_ro))/(v(core_rpz) + $ri + v(core_ro))
set cr = $&cr
set frequency = 3meg
foreach pass 1 2
  ac lin 1 $frequency $frequency
  let omega = 2*pi*$frequency
  let response = -v(sout)*$ri/$rs_low
  let magnitude = mag(response)
  let phase = ph(response)
  let poles_sum = sin(-phase)/magnitude
  let poles_product = 1 - cos(phase)/magnitude
  let discriminant = poles_sum^2 - 4*poles_product
  if discriminant < 0 or poles_product <= 0
    echo "error: the shaper's response fits no two real poles"
  end
  let tau_shaper = real((poles_sum - sqrt(abs(discriminant)))/2/omega)
  let tau_rc = real((poles_sum + sqrt(abs(discriminant)))/2/omega)
  let centre = 1/(2*pi*sqrt($cr*tau_rc))
  set frequency = $&centre
  set tau_shaper = $&tau_shaper
  set tau_rc = $&tau_rc
end
let tau_shaper = $tau_shaper
let tau_rc = $tau_rc

* the fitted values, for the log
echo "sout_level = $sout_level"
echo "ri = $ri"
echo "rs_low = $rs_low"
echo "rs_high = $rs_high"
echo "r_reset_shaper = $r_reset_shaper"
echo "sout_top = $sout_top"
echo "sout_soft = $sout_soft"
print tau_shaper tau_rc

if $ri <= 0 or $rs_low <= 0 or $rs_high <= 0 or $r_reset_shaper <= 0 or tau_rc <= 0 or tau_shaper <= 0 or $sout_soft <= 0
  echo "error: a shaper figure of the fit is out of range"
else
  echo "+ ri=$ri rs_low=$rs_low rs_high=$rs_high r_reset_shaper=$r_reset_shaper tau_shaper=$&tau_shaper tau_rc=$&tau_rc" > shaper.model
  echo ".param shaper_sout_level=$sout_level shaper_sout_top=$sout_top shaper_sout_soft=$sout_soft" > shaper.param
end
.endc
