* arbpulse awake power of each block
.include fixture.spice

.param cdet=100p

* The channel top of ip/arbpulse.spice, with an ammeter in the AVDD branch of each block and in the DVDD
* branch of the level shifters. The loops are closed at their port pairs as in the channel.
.subckt arbpulse_metered IN OUT AVDD AVSS DVDD ENABLE PRECHARGE RESET HOLD MODE GAIN
vbias_avdd AVDD bias_avdd 0
vcore_avdd AVDD core_avdd 0
vshaper_avdd AVDD shaper_avdd 0
vbuffer_avdd AVDD buffer_avdd 0
vshift_avdd AVDD shift_avdd 0
vshift_dvdd DVDD shift_dvdd 0

xshift_enable ENABLE en en_b shift_dvdd shift_avdd AVSS levelshift
xshift_precharge PRECHARGE pre pre_b shift_dvdd shift_avdd AVSS levelshift
xshift_reset RESET rst rst_b shift_dvdd shift_avdd AVSS levelshift
xshift_hold HOLD held held_b shift_dvdd shift_avdd AVSS levelshift
xshift_mode MODE physics physics_b shift_dvdd shift_avdd AVSS levelshift
xshift_gain GAIN high_gain high_gain_b shift_dvdd shift_avdd AVSS levelshift

xbias en en_b rst rst_b vref ibcore ibshaper ibbuffer bias_avdd AVSS bias
xcore IN IN pz core_avdd AVSS ibcore en en_b pre pre_b rst rst_b physics physics_b core
xshaper pz SUM SUM sout vref shaper_avdd AVSS ibshaper en en_b rst rst_b high_gain high_gain_b held held_b shaper
xbuffer sout OUT OUT buffer_avdd AVSS ibbuffer en en_b buffer

xwire_pz pz AVSS cparasitic c=40f
xwire_sout sout AVSS cparasitic c=30f
xwire_vref vref AVSS cparasitic c=60f
xwire_ibcore ibcore AVSS cparasitic c=40f
xwire_ibshaper ibshaper AVSS cparasitic c=60f
xwire_ibbuffer ibbuffer AVSS cparasitic c=80f
xwire_en en AVSS cparasitic c=120f
xwire_en_b en_b AVSS cparasitic c=120f
xwire_rst rst AVSS cparasitic c=100f
xwire_rst_b rst_b AVSS cparasitic c=100f
xwire_pre pre AVSS cparasitic c=40f
xwire_pre_b pre_b AVSS cparasitic c=40f
xwire_held held AVSS cparasitic c=40f
xwire_held_b held_b AVSS cparasitic c=40f
xwire_physics physics AVSS cparasitic c=40f
xwire_physics_b physics_b AVSS cparasitic c=40f
xwire_high_gain high_gain AVSS cparasitic c=40f
xwire_high_gain_b high_gain_b AVSS cparasitic c=40f
.ends arbpulse_metered

* asleep, physics mode at low gain
venable enable_in 0 0
vprecharge precharge_in 0 {dvdd}
vreset reset_in 0 {dvdd}
vmode mode_in 0 {dvdd}
vgain gain_in 0 0

xdut in out avdd 0 dvdd enable precharge reset reset mode gain arbpulse_metered

.include awake.spice

.control
* awake and idle in each mode and gain, averaged over the second half of a 1 us transient
* The bias mirrors source the reference currents of the core, shaper and buffer from AVDD, so those
* currents are counted in the bias.
set meters = ( bias core shaper buffer shift )
save v(avdd) v(dvdd) i(vavdd) i(vlogic)
foreach meter $meters
  save i(v.xdut.v{$meter}_avdd)
end
save i(v.xdut.vshift_dvdd)

setplot const
compose case_physics values 1 1 0 0
compose case_high values 0 1 0 1
let case = 0
while case < 4
  let level = case_physics[case]*$logic_high
  alter vmode dc = $&level
  let level = case_high[case]*$logic_high
  alter vgain dc = $&level
  tran 1n 1u 0 5n

  meas tran avdd_volts avg v(avdd) from=0.5u to=1u
  meas tran dvdd_volts avg v(dvdd) from=0.5u to=1u
  meas tran bias_amps avg i(v.xdut.vbias_avdd) from=0.5u to=1u
  meas tran core_amps avg i(v.xdut.vcore_avdd) from=0.5u to=1u
  meas tran shaper_amps avg i(v.xdut.vshaper_avdd) from=0.5u to=1u
  meas tran buffer_amps avg i(v.xdut.vbuffer_avdd) from=0.5u to=1u
  meas tran shift_amps avg i(v.xdut.vshift_avdd) from=0.5u to=1u
  meas tran shift_logic_amps avg i(v.xdut.vshift_dvdd) from=0.5u to=1u
  meas tran pin_amps avg i(vavdd) from=0.5u to=1u
  meas tran logic_amps avg i(vlogic) from=0.5u to=1u

  let bias_ma = bias_amps*1e3
  let core_ma = core_amps*1e3
  let shaper_ma = shaper_amps*1e3
  let buffer_ma = buffer_amps*1e3
  let levelshift_ma = shift_amps*1e3
  let levelshift_logic_ua = shift_logic_amps*1e6
  let bias_mw = avdd_volts*bias_ma
  let core_mw = avdd_volts*core_ma
  let shaper_mw = avdd_volts*shaper_ma
  let buffer_mw = avdd_volts*buffer_ma
  let levelshift_mw = avdd_volts*levelshift_ma + dvdd_volts*shift_logic_amps*1e3
  let blocks_mw = bias_mw + core_mw + shaper_mw + buffer_mw + levelshift_mw

  * the channel's pins as the power bench reads them; the logic source's ammeter points out of it
  let pins_mw = (avdd_volts*pin_amps - dvdd_volts*logic_amps)*1e3
  print bias_ma core_ma shaper_ma buffer_ma levelshift_ma levelshift_logic_ua
  print bias_mw core_mw shaper_mw buffer_mw levelshift_mw blocks_mw pins_mw
  setplot const
  let case = case + 1
end
.endc
