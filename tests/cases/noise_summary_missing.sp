* noise summary measure: the high-gain summary was never written, so the measure must fail
* expect-fail
.include standin_noise.spice
* ngspice in batch mode needs a circuit and an analysis
rload load 0 1k
vload load 0 1
.control
op
shell rm -f noise_summary_high.txt
shell cp $ROOT/tests/cases/noise_summary_written_low.txt noise_summary_low.txt
shell tclsh $ROOT/benches/noise_summary.tcl . deck.sp
.endc
