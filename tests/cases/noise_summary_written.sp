* noise summary measure on written summaries of 1 mV rms: a device's own line is left out and its sources summed,
* a repeated flicker line counted twice, so input 25 %, rest of the core 4 %, bias 36 %, shaper 9 %, buffer 16 %,
* level shifter 1 % and fixture 9 %, with bias and buffer swapped at high gain
* expect input_low_pct 25 0.001
* expect core_rest_low_pct 4 0.001
* expect bias_low_pct 36 0.001
* expect shaper_low_pct 9 0.001
* expect buffer_low_pct 16 0.001
* expect levelshift_low_pct 1 0.001
* expect fixture_low_pct 9 0.001
* expect sources_low_pct 100 0.001
* expect enc_low_fc 0.4 1e-6
* expect input_high_pct 25 0.001
* expect core_rest_high_pct 4 0.001
* expect bias_high_pct 16 0.001
* expect shaper_high_pct 9 0.001
* expect buffer_high_pct 36 0.001
* expect levelshift_high_pct 1 0.001
* expect fixture_high_pct 9 0.001
* expect sources_high_pct 100 0.001
* expect enc_high_fc 0.3 1e-6
.include standin_noise.spice
* ngspice in batch mode needs a circuit and an analysis
rload load 0 1k
vload load 0 1
.control
op
shell cp $ROOT/tests/cases/noise_summary_written_low.txt noise_summary_low.txt
shell cp $ROOT/tests/cases/noise_summary_written_high.txt noise_summary_high.txt
shell tclsh $ROOT/benches/noise_summary.tcl . deck.sp
.endc
