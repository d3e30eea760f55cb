* supplies, which the start-up bench ramps
.param supply_start=1 supply_ramp=1n
vsupply avdd_source 0 pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
rsupply avdd_source avdd 1
csupply avdd 0 10n
vlogic dvdd 0 {dvdd}
vdrive dvdd_drive 0 {dvdd}

* pad
cpad in 0 {cdet}
ileak 0 in 10n

* sampling capacitor of 2 pF
xsample out 0 cap_cmim w=36.46u l=36.46u

* logic drivers
xdrive_enable enable enable_in dvdd_drive 0 sg13g2_buf_1
xdrive_precharge precharge precharge_in dvdd_drive 0 sg13g2_buf_1
xdrive_reset reset reset_in dvdd_drive 0 sg13g2_buf_1
xdrive_mode mode mode_in dvdd_drive 0 sg13g2_buf_1
xdrive_gain gain gain_in dvdd_drive 0 sg13g2_buf_1
