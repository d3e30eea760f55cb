* supply, source resistance and decoupling; the start-up bench ramps the source
.param supply_start=1 supply_ramp=1n
.param rsource=0.1 cdecouple=1n
vsupply avdd_source 0 pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
rsupply avdd_source avdd_rail {rsource}
crail avdd_rail 0 {cdecouple}
vlogic dvdd 0 {dvdd}
vdrive dvdd_drive 0 {dvdd}

* the channel's own AVDD pin
* Supply current is read here, after the decoupling, so that the capacitor's recharge is never taken
* for the channel's current.
vavdd avdd_rail avdd 0

* pad, returned to AVDD at the decoupling
cpad in avdd_rail {cdet}
ileak 0 in 10n

* sampling capacitor of 2 pF
xsample out 0 cap_cmim w=36.46u l=36.46u

* logic drivers
xdrive_enable enable enable_in dvdd_drive 0 sg13g2_buf_1
xdrive_precharge precharge precharge_in dvdd_drive 0 sg13g2_buf_1
xdrive_reset reset reset_in dvdd_drive 0 sg13g2_buf_1
xdrive_mode mode mode_in dvdd_drive 0 sg13g2_buf_1
xdrive_gain gain gain_in dvdd_drive 0 sg13g2_buf_1
