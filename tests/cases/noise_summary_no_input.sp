* noise summary measure: no transistor of the core has its gate on IN, so the input cannot be found and the
* measure must fail
* expect-fail
.subckt core IN QUIET AVDD AVSS DVDD GAIN
xin1 IN QUIET AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends core
* ngspice in batch mode needs a circuit and an analysis
rload load 0 1k
vload load 0 1
.control
op
shell cp $ROOT/tests/cases/noise_summary_written_low.txt noise_summary_low.txt
shell cp $ROOT/tests/cases/noise_summary_written_high.txt noise_summary_high.txt
shell tclsh $ROOT/benches/noise_summary.tcl . deck.sp
.endc
