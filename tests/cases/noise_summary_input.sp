* noise summary: the input transistor is found by its gate on the core's IN, not by its name, so of two sources
* into IN at the same bias, xm0 (gate on IN) is the input and xin1 (m = 3, gate elsewhere, named like the
* schematic's input) the rest of the core, a quarter and three quarters less the pad leakage's 0.05 %
* expect input_low_pct 25 0.05
* expect core_rest_low_pct 75 0.1
* expect bias_low_pct 0 0.001
* expect shaper_low_pct 0 0.001
* expect buffer_low_pct 0 0.001
* expect levelshift_low_pct 0 0.001
* expect input_high_pct 25 0.05
* expect core_rest_high_pct 75 0.1
.include standin_noise.spice
.param standin_input=1
.include ../../benches/noise_summary.sp
.control
shell tclsh $ROOT/benches/noise_summary.tcl . deck.sp
.endc
