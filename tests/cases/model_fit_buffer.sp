* model fit of the buffer on its stand-in: gain 0.998, offset -10 mV, one pole of 1 ns, 5 ohm, with the
* shaper's baseline at 1.1 V and its limit at 3.0 V with a width of 30 mV
* expect out_drop 2.2122 0.0001
* expect buffer_gain 0.998 0.0001
* expect rout 5 0.01
* expect tau_buffer 1.01e-9 0.03e-9
* expect out_headroom 0.316 0.0001
* expect out_soft 0.02994 0.0001
.param bias_ibbuffer=20u shaper_sout_level=1.1 shaper_sout_top=3.0 shaper_sout_soft=0.03
.include standin_buffer.spice
.include ../../model/fit_buffer.sp
