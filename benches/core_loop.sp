* arbpulse core loop bench
.include fixture.spice
.include ../ip/levelshift.spice
.include ../ip/bias.spice
.include ../ip/shaper.spice
.include ../ip/buffer.spice

.param cdet=100p

* asleep, test mode at low gain
venable enable_in 0 0
vprecharge precharge_in 0 {dvdd}
vreset reset_in 0 {dvdd}
vmode mode_in 0 0
vgain gain_in 0 0

* logic to avdd
xshift_enable enable en en_b dvdd avdd 0 levelshift
xshift_precharge precharge pre pre_b dvdd avdd 0 levelshift
xshift_reset reset rst rst_b dvdd avdd 0 levelshift
xshift_mode mode physics physics_b dvdd avdd 0 levelshift
xshift_gain gain high_gain high_gain_b dvdd avdd 0 levelshift

* the drawn core between its own bias and the shaper, whose loops stay closed
xbias en en_b rst rst_b vref ibcore ibshaper ibbuffer avdd 0 bias
xcore in fb pz avdd 0 ibcore en en_b pre pre_b rst rst_b physics physics_b core
xshaper pz sum sum sout vref avdd 0 ibshaper en en_b rst rst_b high_gain high_gain_b rst rst_b shaper
xbuffer sout out out avdd 0 ibbuffer en en_b buffer

* Tian's probe between FB and IN, amplifier side first
vprobe in fb dc 0 ac 0
iprobe 0 in dc 0 ac 0

.include awake.spice

.control
* test mode first, then physics
setplot const
let case = 0
while case < 2
  let level = case*$logic_high
  alter vmode dc = $&level

  * voltage injection
  alter @vprobe[acmag] = 1
  ac dec 20 1 10g
  let ratio = -v(fb)/v(in)
  set voltage_plot = $curplot

  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1 10g
  let current = i(vprobe)
  let ratio_current = current/(1 - current)
  let ratio_voltage = {$voltage_plot}.ratio
  let loop_gain = (ratio_voltage*ratio_current - 1)/(ratio_voltage + ratio_current + 2)
  alter @iprobe[acmag] = 0

  let loop_magnitude = mag(loop_gain)
  let loop_phase = cph(loop_gain)*180/pi
  meas ac unity when loop_magnitude=1 fall=last
  meas ac unity_phase find loop_phase at=unity
  let core_pm_deg = 180 + unity_phase
  print core_pm_deg
  let case = case + 1
end
.endc
