* noise summary on resistors under the channel's block names: each share is the block's conductance over the sum
* with the pad leakage's 2qI (1 uS core, 2 uS bias, 0.5 uS shaper, 0.25 uS level shifter, 0.1933 uS fixture, and
* 1.25 uS buffer at high gain only), and ENC = sqrt(4kT G 10 GHz) over 0.1 V/fC
* expect input_low_pct 0 0.001
* expect core_rest_low_pct 25.3594 0.01
* expect bias_low_pct 50.7188 0.01
* expect shaper_low_pct 12.6797 0.01
* expect buffer_low_pct 0 0.001
* expect levelshift_low_pct 6.3398 0.01
* expect fixture_low_pct 4.9023 0.01
* expect sources_low_pct 100 0.01
* expect enc_low_fc 0.255665 0.0003
* expect input_high_pct 0 0.001
* expect core_rest_high_pct 19.2555 0.01
* expect bias_high_pct 38.5111 0.01
* expect shaper_high_pct 9.6278 0.01
* expect buffer_high_pct 24.0694 0.01
* expect levelshift_high_pct 4.8139 0.01
* expect fixture_high_pct 3.7223 0.01
* expect sources_high_pct 100 0.01
* expect enc_high_fc 0.293402 0.0003
.include standin_noise.spice
.include ../../benches/noise_summary.sp
.control
shell tclsh $ROOT/benches/noise_summary.tcl . deck.sp
.endc
