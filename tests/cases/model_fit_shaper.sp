* model fit of the shaper on its stand-in: Ri 7 kOhm, Rs 21 and 42 kOhm, 1 kOhm of reset, a 2 ns pole and
* an RC of 30 ns, SOUT limited at 3.0 V with a width of 20 mV. DRV sits 10 mV below VREF, which lifts the
* baseline by 21/(28 + 7) of it through Rpz and Ri in series.
* expect sout_level 1.506 0.0002
* expect ri 7000 1
* expect rs_low 21000 5
* expect rs_high 42000 10
* expect r_reset_shaper 1000 2
* expect tau_rc 30e-9 0.1e-9
* expect tau_shaper 2e-9 0.2e-9
* expect sout_top 3.0 0.001
* expect sout_soft 0.02 0.002
.param bias_ibshaper=20u bias_ibbuffer=20u bias_vref=1.5 core_drv_level=1.49 core_series=28k core_rpz=25k core_cpz=10p core_ro=110
.include standin_shaper_fit.spice
.include ../../model/fit_shaper.sp
