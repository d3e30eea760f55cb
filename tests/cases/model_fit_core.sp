* model fit of the core on its stand-in: IN 0.7 V below AVDD through 20 ohm, a pole of 1.5 ns, Cf and Rf of
* 10 pF and 25 kOhm (physics) and 0.5 pF and 500 kOhm (test), 7 kOhm of reset, a follower gain of 0.85
* behind 110 ohm, FC and DRV limited at 0.1 and 0.2 V, Rpz 25 kOhm and Cpz 10 pF
* expect vin_drop 0.7 0.0001
* expect rin 20 1
* expect tau_core_physics 1.5e-9 0.1e-9
* expect tau_core_test 1.5e-9 0.1e-9
* expect cf_physics 10e-12 0.03e-12
* expect rf_physics 25000 80
* expect cf_test 0.5e-12 0.0015e-12
* expect rf_test 500000 1500
* expect r_reset_core 7000 20
* expect follower_gain 0.85 0.001
* expect ro 110 0.5
* expect rpz 25000 1
* expect cpz 10e-12 0.001e-12
* expect fc_min 0.1 0.005
* expect fc_soft 0.1 0.02
* expect drv_min 0.2 0.005
* expect drv_soft 0.05 0.01
.param bias_ibcore=50u
.option rshunt=1e12
.include standin_core.spice
.include ../../model/fit_core.sp
