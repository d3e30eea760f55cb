* noise summary measure: a line of the low-gain summary is cut after its equals sign, so the measure must fail
* expect-fail
.include standin_noise.spice
* ngspice in batch mode needs a circuit and an analysis
rload load 0 1k
vload load 0 1
.control
op
shell cp $ROOT/tests/cases/noise_summary_garbled.txt noise_summary_low.txt
shell cp $ROOT/tests/cases/noise_summary_written_high.txt noise_summary_high.txt
shell tclsh $ROOT/benches/noise_summary.tcl . deck.sp
.endc
